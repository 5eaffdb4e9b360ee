import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import draw_core  # noqa: E402

# BUDGETS
# antenna: the 1 ohm a side that the top level carries for the trunk (DR-18)
# gate: the same 1 ohm seen from the gate, where the passive boost of at least 22 dB raises every
# impedance by 10**2.2, so a series ohm at the gate is worth 1/158 of one at the antenna
ANTENNA_OHM = 1.0
GATE_OHM = 1.0 * 10 ** (22 / 10)
TEXT_LAYERS = set(draw_core.TEXT.values())


@pytest.fixture(scope="module")
def drawn():
    return {name: draw()[0] for name, draw in draw_core.BLOCKS.items()}


# NETLIST READING
def test_reads_ports_and_devices_of_the_bank():
    ports, devices = draw_core.read_subcircuit("tune_bank")
    assert ports[:2] == ["ant_p", "ant_n"] and ports[-1] == "vss"
    switch = [d for d in devices if d["name"] == "xs0"][0]
    assert switch["model"].endswith("nfet_01v8_lvt")
    assert switch["params"]["l"] == pytest.approx(0.15)


def test_missing_subcircuit_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "nokit.spice").write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(ValueError):
        draw_core.read_subcircuit("nokit", root=tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        draw_core.read_subcircuit("nokit", root=tmp_path)


def test_bank_with_a_plate_left_out_fails(tmp_path, monkeypatch):
    text = (ROOT / "spice" / "tune_bank.spice").read_text()
    lines = [line for line in text.splitlines() if not line.upper().startswith("XCP4 ")]
    assert len(lines) == len(text.splitlines()) - 1
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "tune_bank.spice").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(draw_core, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        draw_core.draw_tune_bank()


# PLACEMENT
def test_bank_order_puts_the_largest_bit_in_the_middle():
    assert draw_core.bank_order(5) == [0, 2, 4, 3, 1]
    assert draw_core.bank_order(1) == [0]


def test_bank_order_holds_every_bit_once_for_another_bit_count():
    order = draw_core.bank_order(4)
    assert sorted(order) == [0, 1, 2, 3] and order.index(3) in (1, 2)


def test_bank_bits_are_binary_at_the_kit_nominal():
    _, devices = draw_core.read_subcircuit("tune_bank")
    for side in "pn":
        plates = {x["name"]: x["params"] for x in devices if x["name"].startswith(f"xc{side}")}
        area = {int(name[3:]): (p["w"] + draw_core.MIM_DW) * (p["l"] + draw_core.MIM_DW) for name, p in plates.items()}
        assert sorted(area) == [0, 1, 2, 3, 4]
        for bit, value in area.items():
            assert value / area[0] == pytest.approx(2 ** bit, rel=1e-3), (side, bit)
        assert draw_core.MIM_CA * area[0] == pytest.approx(8.0, rel=1e-3)


def test_bank_with_unequal_plates_fails(tmp_path, monkeypatch):
    text = (ROOT / "spice" / "tune_bank.spice").read_text().replace("XCN3 ant_n n3 sky130_fd_pr__cap_mim_m3_1 W=3.85",
                                                                  "XCN3 ant_n n3 sky130_fd_pr__cap_mim_m3_1 W=3.9")
    assert "W=3.9" in text
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "tune_bank.spice").write_text(text)
    monkeypatch.setattr(draw_core, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        draw_core.draw_tune_bank()


def test_bank_with_one_plate_turned_fails(tmp_path, monkeypatch):
    text = (ROOT / "spice" / "tune_bank.spice").read_text()
    turned = text.replace("XCN2 ant_n n2 ", "XCN2 n2 ant_n ")
    assert turned != text
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "tune_bank.spice").write_text(turned)
    monkeypatch.setattr(draw_core, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        draw_core.draw_tune_bank()


def test_bank_antenna_ports_are_on_the_metal_of_the_antenna_plates(drawn):
    _, devices = draw_core.read_subcircuit("tune_bank")
    top_on_antenna = [x for x in devices if x["name"] == "xcp4"][0]["nets"][0] == "ant_p"
    layer = "met4" if top_on_antenna else "met3"
    assert drawn["tune_bank"].ports["ant_p"] == layer and drawn["tune_bank"].ports["ant_n"] == layer


def test_input_row_is_near_common_centroid_with_neutralisers_between_sides():
    row = draw_core.input_row(11, 5)
    assert row.count("A") == 11 and row.count("B") == 11
    assert row.count("C") == 5 and row.count("D") == 5
    assert abs(draw_core.centroid(row, "A") - draw_core.centroid(row, "B")) < 0.1
    for i, kind in enumerate(row):
        if kind in "CD":
            assert {row[i - 1], row[i + 1]} == {"A", "B"}


def test_centroid_of_a_lopsided_row_is_off_centre_by_the_known_amount():
    assert draw_core.centroid(["A", "B", "B", "B"], "A") == pytest.approx(-1.5)
    assert draw_core.centroid(["B", "B", "B", "A"], "A") == pytest.approx(1.5)


# DRAWING
def test_blocks_have_no_touching_nets(drawn):
    for name, d in drawn.items():
        assert d.conflicts() == [], name


def test_conflict_check_catches_two_nets_too_close():
    d = draw_core.Drawing("nokit")
    d.rect("met1", 0, 0, 1, 1, "a")
    d.rect("met1", 1.1, 0, 2, 1, "b")
    d.rect("met1", 0, 1.2, 1, 2, "a")
    assert len(d.conflicts()) == 1


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    for name, d in drawn.items():
        ports, _ = draw_core.read_subcircuit(name)
        labels = {label.text for label in d.cell.labels if (label.layer, label.texttype) in TEXT_LAYERS}
        assert set(ports) <= labels, name


def test_script_writes_the_three_layouts(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "draw_core.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    for name in draw_core.BLOCKS:
        library = gdstk.read_gds(tmp_path / f"{name}.gds")
        assert [cell.name for cell in library.top_level()] == [name]


def test_layout_fault_patch_applies_to_the_script():
    patch = ROOT / "tests" / "faults" / "layout" / "ladder_via_left_out.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# RESISTANCE COUNT
def test_route_counts_squares_and_cuts():
    route = draw_core.Route().wire("met1", 10.0, 1.0).cuts("via1", 3)
    assert route.ohm == pytest.approx(10 * 0.145 + 15.0 / 3)
    assert draw_core.Route().plate("met3").ohm == pytest.approx(0.056 / 3)


def test_antenna_wiring_fits_the_trunk_budget(drawn):
    core = {name: ohm for name, ohm in drawn["lna_core"].resistance.items() if name.startswith("ant_")}
    bank = {name: ohm for name, ohm in drawn["tune_bank"].resistance.items() if "effective" in name}
    assert len(core) == 2 and len(bank) == 2
    for name, ohm in {**core, **bank}.items():
        assert 0 < ohm <= ANTENNA_OHM, name


def test_worst_antenna_path_is_above_the_effective_one(drawn):
    count = drawn["tune_bank"].resistance
    for side in "pn":
        assert count[f"ant_{side} port to farthest plate"] > count[f"ant_{side} effective, every bit on"]


def test_gate_wiring_fits_the_budget_seen_from_the_gate(drawn):
    gates = {name: ohm for name, ohm in drawn["lna_core"].resistance.items() if "to farthest gate" in name}
    assert len(gates) == 2
    for name, ohm in gates.items():
        assert 0 < ohm <= GATE_OHM, name


def test_every_island_is_counted_and_larger_bits_count_less(drawn):
    count = drawn["tune_bank"].resistance
    for side in "pn":
        ohms = [count[f"{side}{k} plate to its switch"] for k in range(5)]
        assert all(ohm > 0 for ohm in ohms)
        assert ohms[4] < ohms[3] < ohms[0], side
