import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def finger(index, drain, source, ad=3.625, source_area=7.25, gate="gate", extra=""):
    return (f"X{index} {drain} {gate} {source} vss {NFET} ad={ad} pd=25.29 as={source_area} "
            f"ps=50.58 w=25 l=0.5{extra}")


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return {key: float(value) for key, value in (w.split("=") for w in words if "=" in w)}


def test_parallel_fingers_in_both_orientations_merge():
    text = "\n".join([".subckt s drain gate vss", finger(0, "drain", "vss"),
                      finger(1, "vss", "drain"), finger(2, "drain", "vss"),
                      "Cw0 drain vss 7.9e-13", ".ends"])
    merged = merge_fingers.merge(text)
    [device] = devices(merged)
    assert device[1:5] == ["drain", "gate", "vss", "vss"]
    sizes = parameters(device)
    assert sizes["w"] == 75 and sizes["nf"] == 3 and sizes["l"] == 0.5
    # the reversed finger's source area is the merged drain's
    assert sizes["ad"] == pytest.approx(3.625 * 2 + 7.25)
    assert sizes["as"] == pytest.approx(7.25 * 2 + 3.625)
    assert "Cw0 drain vss 7.9e-13" in merged


def test_devices_on_other_nets_or_lengths_stay_apart():
    text = "\n".join([finger(0, "drain", "vss"), finger(1, "drain", "vss", gate="other"),
                      finger(2, "drain", "vss").replace("l=0.5", "l=1"),
                      finger(3, "mid", "vss")])
    assert len(devices(merge_fingers.merge(text))) == 4


def test_multiplier_counts_as_fingers():
    merged = merge_fingers.merge(finger(0, "drain", "vss", extra=" m=4"))
    sizes = parameters(devices(merged)[0])
    assert sizes["w"] == 100 and sizes["nf"] == 4 and sizes["ad"] == pytest.approx(14.5)


def test_other_devices_are_kept():
    lines = ["X4 rfin in sky130_fd_pr__cap_mim_m3_1 l=25 w=25",
             "X0 out in vss sky130_fd_pr__res_high_po_0p35 l=20"]
    assert merge_fingers.merge("\n".join(lines)).splitlines() == lines


def test_shorted_capacitor_fingers_merge_with_the_net_area_in_kilo():
    # magic gives one finger of a shorted bank its whole net's area, the others none
    text = "\n".join([finger(0, "vss", "vss", source_area="2.02819k", gate="vdd"),
                      finger(1, "vss", "vss", source_area="0", gate="vdd"),
                      finger(2, "vss", "vss", source_area="0", gate="vdd")])
    [device] = devices(merge_fingers.merge(text))
    sizes = parameters(device)
    assert device[1:5] == ["vss", "vdd", "vss", "vss"]
    assert sizes["w"] == 75 and sizes["nf"] == 3
    assert sizes["as"] == pytest.approx(2028.19)
    assert sizes["ad"] == pytest.approx(3 * 3.625)


def test_a_garbled_size_fails():
    with pytest.raises(merge_fingers.NetlistError, match="2.0x"):
        merge_fingers.merge(finger(0, "drain", "vss", source_area="2.0x"))


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.NetlistError, match="plain number"):
        merge_fingers.merge(finger(0, "drain", "vss").replace("w=25", "w=25u"))


def test_missing_size_fails():
    with pytest.raises(merge_fingers.NetlistError, match="lacks ad"):
        merge_fingers.merge(finger(0, "drain", "vss").replace("ad=3.625 ", ""))


def test_missing_input_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
