import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "tune_search.sv"
BENCH = ROOT / "tests" / "bench" / "tune_search_tb.sv"
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic bench cannot run")
    return path


def run_bench(logic, folder):
    image = folder / "bench.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(logic), str(BENCH)],
        capture_output=True,
        text=True,
    )
    if compiled.returncode != 0:
        return compiled.returncode, compiled.stdout + compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return int(line.split("=")[1])
    return None


def test_bench_passes_on_the_logic(tmp_path):
    code, output = run_bench(LOGIC, tmp_path)
    assert code == 0, output
    assert "FAIL" not in output
    assert figure(output, "failures") == 0
    assert figure(output, "unknown_outputs") == 0


def test_every_fault_is_a_marked_test_bug():
    assert FAULTS, "no planted faults in tests/faults"
    for fault in FAULTS:
        assert fault.read_text().lower().startswith("deliberate test bug"), fault.name


@pytest.mark.parametrize("fault", FAULTS, ids=[fault.stem for fault in FAULTS])
def test_bench_catches_planted_fault(tmp_path, fault):
    (tmp_path / "rtl").mkdir()
    shutil.copy(LOGIC, tmp_path / "rtl" / LOGIC.name)
    applied = subprocess.run(
        [tool("patch"), "-p1", "--batch", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True
    )
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (tmp_path / "rtl" / LOGIC.name).read_text() != LOGIC.read_text()
    code, output = run_bench(tmp_path / "rtl" / LOGIC.name, tmp_path)
    assert code == 0, output
    assert "FAIL" in output
    assert figure(output, "failures") > 0


def test_garbled_logic_fails(tmp_path):
    garbled = tmp_path / LOGIC.name
    text = LOGIC.read_text()
    garbled.write_text(text[: len(text) // 2])
    code, _ = run_bench(garbled, tmp_path)
    assert code != 0
