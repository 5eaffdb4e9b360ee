import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "run_block.py"
spec = importlib.util.spec_from_file_location("run_block", SCRIPT)
run_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_block)


def test_crossing_reads_all_five_fields():
    corner = run_block.crossing_settings("ff,1.1,70,high,low")
    assert corner["process"] == "ff"
    assert corner["vdd"] == pytest.approx(1.1)
    assert corner["temp"] == pytest.approx(70)
    assert (corner["res"], corner["cap"]) == ("high", "low")


def test_crossing_without_passives_is_nominal():
    corner = run_block.crossing_settings("ss,1.3,0")
    assert (corner["res"], corner["cap"]) == ("nom", "nom")
    assert corner["vdd"] == pytest.approx(1.3)


def test_crossings_get_distinct_folders():
    low = run_block.crossing_settings("ss,1.1,0,low,low")["name"]
    high = run_block.crossing_settings("ss,1.1,0,high,high")["name"]
    assert low != high


def test_crossing_header_uses_its_own_model_files():
    lines = run_block.corner_header(run_block.crossing_settings("ff,1.1,70,high,low"))
    text = "\n".join(lines)
    assert "parameters_fet_ff.spice" in text
    assert "parameters_res_high.spice" in text
    assert "parameters_cap_low.spice" in text
    assert "res_high__cap_low.spice" in text
    assert ".temp 70" in text
    assert ".param vdd=1.1" in text


@pytest.mark.parametrize("text", ["ss,1.1", "nokit,1.1,0", "ss,1.1,0,high", "ss,low,0", "ss,1.1,0,big,low"])
def test_garbled_crossing_fails(text):
    with pytest.raises(SystemExit):
        run_block.crossing_settings(text)


def test_locked_corner_is_read_from_the_limits():
    corner = run_block.corner_settings("ss_hot")
    assert corner["vdd"] == pytest.approx(1.1)
    assert corner["temp"] == pytest.approx(70)
    with pytest.raises(SystemExit):
        run_block.corner_settings("nokit_hot")


def test_parameters_follow_the_deck_s_own():
    body = [".param level=0.3", "v1 a 0 {level}", ".control", "tran 1n 10n", ".endc", ".end"]
    lines = run_block.with_parameters(body, ["level=0.5"])
    assert lines.index(".param level=0.5") > lines.index(".param level=0.3")
    assert lines.index(".param level=0.5") < lines.index(".control")


NETLIST = """.subckt pair inp inn out vdd vss
XM1 out inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=12 as=8.7 ad=9.57 ps=69.16 pd=75.16 $ pair
XM5 out inn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends pair"""


def test_mismatch_only_keeps_the_named_device():
    text = run_block.mismatch_only(NETLIST, {"XM5"})
    lines = text.splitlines()
    assert any(line.startswith("XM5 out inn vss vss sky130_fd_pr__nfet_01v8_lvt") for line in lines)
    assert any(line.startswith("XM1 out inp tail vdd quiet_sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60") for line in lines)
    assert "XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10" in lines
    # the wrapper of the matched device turns the kit's mismatch off inside itself
    start = lines.index(".subckt quiet_sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0")
    assert lines[start + 1] == ".param MC_MM_SWITCH=0"
    assert "sky130_fd_pr__pfet_01v8_lvt l={l} w={w}" in lines[start + 2]
    assert not any(line.startswith(".subckt quiet_sky130_fd_pr__nfet") for line in lines)


def test_mismatch_only_reads_names_in_either_case():
    lower = run_block.mismatch_only(NETLIST.replace("XM1", "xm1"), {"XM1"})
    assert "xm1 out inp tail vdd sky130_fd_pr__pfet_01v8_lvt" in lower
    assert "XM5 out inn vss vss quiet_sky130_fd_pr__nfet_01v8_lvt" in lower


def test_mismatch_only_fails_on_an_unknown_device():
    with pytest.raises(SystemExit):
        run_block.mismatch_only(NETLIST, {"XM5", "XM9"})
