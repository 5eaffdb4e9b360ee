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
