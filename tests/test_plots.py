import pytest

from kaumeas import plots
from kaumeas.waves import MeasureError

LOG = """pa tt temp=-40.0: vth_v=0.87832..0.87832, pout_dbm=11.029, drain_eff_pct=54.803
pa tt temp=27.0: vth_v=0.78761, pout_dbm=10.933, drain_eff_pct=53.846
pa tt temp=-40.0 vdd=1.65: vth_v=0.87832..0.87832, pout_dbm=12.075, drain_eff_pct=56.009
row pout, met on the schematic: 10.933 dBm (at least 8) at tt
"""


def test_figures_of_one_condition():
    found = plots.figures(LOG, "pa", "temp", -40)
    assert found["pout_dbm"] == pytest.approx(11.029)
    assert found["drain_eff_pct"] == pytest.approx(54.803)
    # a range is not a figure
    assert "vth_v" not in found
    assert plots.figures(LOG, "pa", "temp", 27)["pout_dbm"] == pytest.approx(10.933)


def test_figures_missing_fail():
    with pytest.raises(MeasureError, match="temp=125"):
        plots.figures(LOG, "pa", "temp", 125)
    with pytest.raises(MeasureError, match="vdd=1.65"):
        plots.figures(LOG, "pa", "vdd", 1.65)


def test_characteristics_table(tmp_path, monkeypatch):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "pout,tt,10.93,dBm,schematic\n"
                      "pout,ss_hot,8.96,dBm,schematic\n"
                      "peak,tt vdd=1.65 sample 2,4.12,V,schematic\n"
                      "peak,tt vdd=1.65 sample 1,4.03,V,schematic\n")
    monkeypatch.setattr(plots, "SIGNOFF_VALUES", values)
    monkeypatch.setattr(plots, "DOC", tmp_path)
    monkeypatch.chdir(plots.Path(__file__).resolve().parent.parent)
    plots.characteristics()
    lines = (tmp_path / "characteristics.rst").read_text().splitlines()
    start = lines.index("   * - pout")
    assert lines[start + 1:start + 7] == ["     - at least 8 dBm", "     - 10.93", "     - 8.96",
                                          "     -", "     -", "     - extracted core"]
    start = lines.index("   * - peak")
    assert lines[start + 2] == "     - 4.03 to 4.12"


def test_characteristics_without_a_run_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SIGNOFF_VALUES", tmp_path / "absent.csv")
    with pytest.raises(MeasureError, match="not found"):
        plots.characteristics()
