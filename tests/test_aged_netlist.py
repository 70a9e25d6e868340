import pytest

from conftest import ROOT, signoff_environment
from kaumeas import aged
from kaumeas.waves import MeasureError

TOP = """.subckt kauswitchamp rfin rfout en vdd vdd_pa vss ground
xcore die_rfin en drain vdd vss kau_core
xnetwork drain resonator trap trap_ground kau_network
xboard rfin die_rfin vdd_pa drain resonator trap trap_ground rfout ground kau_board
.ends
"""

SCHEMATIC = """.subckt kau_switch drain gate vss
xm1 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=12
xm2 drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5
+ nf=12
xcsh1 drain vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
.subckt kau_core rfin en drain vdd vss
xdriver squared gate on vdd vss kau_driver
xswitch drain gate vss kau_switch
xswitch2 drain gate vss kau_switch
.ends
.subckt kau_driver in gate on vdd vss
xfinal_n gate stage4 vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=56
.ends
"""


def extracted(fingers, width="25"):
    """A flat core as extraction writes it, one device a finger, renumbered."""
    lines = [".subckt kau_core rfin en drain vdd vss"]
    lines += [f"X{index} drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=7.25 pd=50.58 "
              f"as=7.25 ps=50.58 w={width} l=0.5" for index in range(fingers)]
    lines += ["X900 gate stage4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15", ".ends"]
    return "\n".join(lines) + "\n" + TOP


def test_schematic_groups_are_found_by_model():
    devices = aged.switch_devices(SCHEMATIC + TOP)
    assert devices == [("xcore.xswitch.xm1", 300.0), ("xcore.xswitch.xm2", 300.0),
                       ("xcore.xswitch2.xm1", 300.0), ("xcore.xswitch2.xm2", 300.0)]
    with pytest.raises(MeasureError, match="1200 um"):
        aged.check_width(devices)


def test_flat_extraction_adds_up_to_the_switch():
    devices = aged.switch_devices(extracted(96))
    assert len(devices) == 96
    assert devices[5] == ("xcore.x5", 25.0)
    assert aged.check_width(devices) == pytest.approx(2400)


def test_one_finger_missing_withholds_the_figure():
    with pytest.raises(MeasureError, match="95 .* 2375 um"):
        aged.check_width(aged.switch_devices(extracted(95)))


def test_one_finger_too_many_withholds_the_figure():
    with pytest.raises(MeasureError, match="2425 um"):
        aged.check_width(aged.switch_devices(extracted(97)))


def test_multiplier_counts():
    text = extracted(48, width="25 m=2")
    assert aged.check_width(aged.switch_devices(text)) == pytest.approx(2400)


def test_width_that_is_no_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        aged.switch_devices(extracted(96, width="{wsw}"))


def test_netlist_without_the_top_fails():
    with pytest.raises(MeasureError, match="no subcircuit kauswitchamp"):
        aged.switch_devices(SCHEMATIC)


def test_deck_gets_header_netlist_and_every_device(tmp_path):
    devices = aged.switch_devices(extracted(96))
    template = (ROOT / aged.DECK).read_text()
    deck = aged.write_deck(template, "/run/header.spice", "/run/cells.spice", ROOT, devices)
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'benches/amplifier.inc'}" in lines
    start = lines.index("set switch_devices = ( xcore.x0")
    assert lines[start - 1] == ".control"
    listed = " ".join(lines[start:start + 18]).replace("+", " ").split()
    assert [word for word in listed if word.startswith("xcore.")] == [p for p, _ in devices]
    assert "foreach device $switch_devices" in deck


def test_deck_without_control_fails():
    with pytest.raises(MeasureError, match="no .control"):
        aged.write_deck("title\n.end\n", "h", "n", ROOT, [("xcore.x0", 25.0)])


def test_command_refuses_a_missing_netlist(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, 1.35)
    (tmp_path / "header.spice").write_text("* header\n")
    assert aged.command() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
    assert not (tmp_path / "aged.sp").exists()


def test_command_runs_nothing_when_a_finger_is_missing(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path, 1.35)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(extracted(95).replace(TOP, ""))
    assert aged.command() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "2375 um" in captured.err
    assert not (tmp_path / "aged.sp").exists()
