import pytest

from kaumeas import plots
from kaumeas.waves import MeasureError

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
                                          "     -", "     -", "     - extracted core and network"]
    start = lines.index("   * - peak")
    assert lines[start + 2] == "     - 4.03 to 4.12"


def test_characteristics_without_a_run_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "SIGNOFF_VALUES", tmp_path / "absent.csv")
    with pytest.raises(MeasureError, match="not found"):
        plots.characteristics()
