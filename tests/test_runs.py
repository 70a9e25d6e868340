import pytest

from kaumeas.runs import printed, run
from kaumeas.waves import MeasureError

LOG = """pa tt temp=-40.0: vth_v=0.87832..0.87832, pout_dbm=11.029, drain_eff_pct=54.803
pa tt temp=27.0: vth_v=0.78761, pout_dbm=10.933, drain_eff_pct=53.846
pa tt temp=-40.0 vdd=1.65: vth_v=0.87832..0.87832, pout_dbm=12.075, drain_eff_pct=56.009
row pout, met on the schematic: 10.933 dBm (at least 8) at tt
"""


def test_figures_of_one_condition():
    found = printed(LOG, "pa", "tt", {"temp": -40})
    assert found["pout_dbm"] == pytest.approx(11.029)
    assert found["drain_eff_pct"] == pytest.approx(54.803)
    # a range is not a figure
    assert "vth_v" not in found
    assert printed(LOG, "pa", "tt", {"temp": 27})["pout_dbm"] == pytest.approx(10.933)


def test_figures_missing_fail():
    with pytest.raises(MeasureError, match="temp=125"):
        printed(LOG, "pa", "tt", {"temp": 125})
    with pytest.raises(MeasureError, match="vdd=1.65"):
        printed(LOG, "pa", "tt", {"vdd": 1.65})


def test_figures_without_conditions():
    text = "model tt: err_db=0.35, pout_dbm=11.28, ron_ohm=3.3\nmodel ss_hot: err_db=0.2\n"
    assert printed(text, "model", "tt") == {"err_db": 0.35, "pout_dbm": 11.28, "ron_ohm": 3.3}
    assert printed(text, "model", "ss_hot")["err_db"] == 0.2
    with pytest.raises(MeasureError, match="no model line at ff_cold"):
        printed(text, "model", "ff_cold")


def test_run_fails_on_a_non_zero_exit(tmp_path):
    with pytest.raises(MeasureError, match="exited with 1"):
        run(["false"], tmp_path / "log")


def test_run_without_check_leaves_the_log_to_be_read(tmp_path):
    run(["sh", "-c", "echo carrier tt: pout_dbm=1; exit 1"], tmp_path / "log", check=False)
    assert (tmp_path / "log").read_text() == "carrier tt: pout_dbm=1\n"
