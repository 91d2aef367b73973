import dataclasses
import shutil
from pathlib import Path

import pytest

from unfloat_audit import characterise, extraction
from unfloat_audit.extraction import canonical, compare, node_capacitance, spice_value
from unfloat_audit.kit import KitError, load_kit
from unfloat_audit.netlist import NetlistError, subcircuit

CASES = Path(__file__).resolve().parent / "cases"
CELL = "sky130_fd_sc_hd__ebufn_1"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


@pytest.fixture(scope="module")
def kit_block(kit):
    return subcircuit(kit.spice.read_text(), CELL, kit.spice)


def case_block(name):
    path = CASES / f"{name}.spice"
    return subcircuit(path.read_text(), CELL, path)


def test_the_extraction_case_matches_the_kit(kit, kit_block):
    compare(kit_block, case_block("extracted_ebufn_1"), kit.cell(CELL), kit.devices, "case")


@pytest.mark.parametrize(
    "name, message",
    [
        ("extracted_ebufn_1_width", r"only in the kit: 1 x sky130_fd_pr__nfet_01v8 w=0.65 l=0.15; only in the extraction: 1 x sky130_fd_pr__nfet_01v8 w=0.6 l=0.15"),
        ("extracted_ebufn_1_ports", r"has ports \['TE_B', 'A', .*\], the kit's subcircuit \['A', 'TE_B', "),
        ("extracted_ebufn_1_missing", r"only in the kit: 1 x sky130_fd_pr__nfet_01v8 w=0.42 l=0.15; only in the extraction: none"),
        ("extracted_ebufn_1_connections", r"has the kit's transistors but not their connections"),
    ],
)
def test_a_changed_extraction_stops_with_the_cell_named(kit, kit_block, name, message):
    with pytest.raises(NetlistError, match=f"extracted {CELL} .*{message}|extracted {CELL} {message}"):
        compare(kit_block, case_block(name), kit.cell(CELL), kit.devices, "case")


def test_internal_net_names_and_channel_ends_do_not_matter(kit, kit_block):
    block = case_block("extracted_ebufn_1").replace("a_27_47#", "inverted").replace("a_193_369#", "enable_bar")
    block = block.replace("X7 VGND A inverted VNB", "X7 inverted A VGND VNB")

    compare(kit_block, block, kit.cell(CELL), kit.devices, "case")


def test_an_extracted_resistor_is_refused(kit, kit_block):
    block = case_block("extracted_ebufn_1").replace(".ends", "R0 Z a_531_47# 10\n.ends")

    with pytest.raises(NetlistError, match="element R0 is neither a transistor nor a capacitor"):
        compare(kit_block, block, kit.cell(CELL), kit.devices, "case")


def test_a_garbled_width_is_refused(kit, kit_block):
    block = case_block("extracted_ebufn_1").replace("w=0.42 l=0.15", "w=wide l=0.15", 1)

    with pytest.raises(NetlistError, match="'wide' is not a SPICE number"):
        compare(kit_block, block, kit.cell(CELL), kit.devices, "case")


# three internal nets that nothing tells apart give 3! = 6 mappings to try
SYMMETRIC = """.subckt cell A Z VGND VNB
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 Z n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 Z n2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 Z n3 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends"""


@pytest.mark.parametrize("limit, decided", [(6, True), (5, False)])
def test_the_mapping_count_limit(kit, monkeypatch, limit, decided):
    monkeypatch.setattr(extraction, "MAX_MAPPINGS", limit)
    cell = dataclasses.replace(kit.cell(CELL), name="cell", ports=("A", "Z", "VGND", "VNB"))
    extracted = SYMMETRIC.replace("n1", "m3").replace("n2", "m1").replace("n3", "m2")

    if decided:
        compare(SYMMETRIC, extracted, cell, kit.devices, "case")
    else:
        with pytest.raises(NetlistError, match="6 net mappings to try, more than 5"):
            compare(SYMMETRIC, extracted, cell, kit.devices, "case")


def test_capacitors_are_sorted_and_numbered_again(kit):
    text = f""".subckt {CELL} A Z
X0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 Z A 0.5f
C1 A VGND 0.25f $ **FLOATING
C2 VGND Z 0
.ends
"""
    block = canonical(text, kit.cell(CELL), "case")

    assert block.splitlines()[2:] == ["C0 A VGND 0.25f", "C1 A Z 0.5f", "C2 VGND Z 0", ".ends"]


def test_a_capacitor_card_with_a_fifth_word_is_refused(kit):
    text = f".subckt {CELL} A Z\nC0 Z A 0.5f m=2\n.ends\n"

    with pytest.raises(NetlistError, match="is not NAME NODE NODE VALUE"):
        canonical(text, kit.cell(CELL), "case")


def test_z_capacitance_of_the_netlist_by_hand():
    # the nine capacitor cards on Z of the case, summed by hand: 0.05054 + 0 + 0.10431 + 0.11618 + 0.10274 + 0.24322 + 0.02961 + 0.00859 + 0.09766
    block = case_block("extracted_ebufn_1")

    assert node_capacitance(block, "Z", "case") == pytest.approx(0.75285e-15, rel=1e-9, abs=0)
    assert node_capacitance(block, "nothing", "case") == 0.0


@pytest.mark.parametrize("text, value", [("0.42", 0.42), ("420000u", 0.42), ("1e+06u", 1.0), ("2meg", 2e6), ("3.5fF", 3.5e-15)])
def test_spice_values(text, value):
    assert spice_value(text, "case") == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "f", "1..2", "0.5 f"])
def test_a_garbled_spice_value_fails(text):
    with pytest.raises(NetlistError, match="is not a SPICE number"):
        spice_value(text, "case")


def test_magic_extracts_the_same_netlist_twice(kit, tmp_path):
    first = characterise.write_netlist(kit, kit.cell(CELL), "extracted", tmp_path / "one")
    second = characterise.write_netlist(kit, kit.cell(CELL), "extracted", tmp_path / "two")

    assert first.read_text() == second.read_text()
    assert subcircuit(first.read_text(), CELL, first) == case_block("extracted_ebufn_1")
    assert first.read_text().splitlines()[0].endswith("capacitance only")


def test_a_missing_layout_stops_the_extraction(kit, tmp_path):
    empty = dataclasses.replace(kit, layouts=tmp_path / "no_layouts")

    with pytest.raises(NetlistError, match=f"cannot extract, {tmp_path / 'no_layouts' / CELL}.mag does not exist"):
        extraction.run_magic(empty, kit.cell(CELL), tmp_path / "run")


def test_magic_missing_from_the_path_stops_the_extraction(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(NetlistError, match="magic is not on PATH"):
        extraction.run_magic(kit, kit.cell(CELL), tmp_path / "run")


def test_a_kit_without_magic_settings_cannot_extract(kit, tmp_path, monkeypatch):
    text = (Path(__file__).resolve().parents[1] / "kits" / "sky130.toml").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("magicrc", "layouts")))
    (tmp_path / "nokit.toml").write_text(text.replace('name = "sky130"', 'name = "nokit"'))
    monkeypatch.setenv("UNFLOAT_KITS", str(tmp_path))
    nokit = load_kit("nokit")

    with pytest.raises(NetlistError, match=f"kit nokit: the kit description names no magicrc or layouts, so {CELL} cannot be extracted"):
        extraction.run_magic(nokit, nokit.cell(CELL), tmp_path / "run")


def test_a_kit_named_nokit_has_no_description(monkeypatch, tmp_path):
    monkeypatch.setenv("UNFLOAT_KITS", str(tmp_path))

    with pytest.raises(KitError, match="no kit description .*nokit.toml for kit 'nokit'"):
        load_kit("nokit")


def test_an_unknown_variant_is_refused(kit, tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="netlist variant 'rc' is not built"):
        characterise.write_netlist(kit, kit.cell(CELL), "rc", tmp_path)



def test_extracted_z_capacitance_meets_its_admittance_and_a_doubled_value_fails(kit, tmp_path):
    import io

    from unfloat_audit.capacitance import OUTPUT_BOUND, admittance_deck, admittance_result, agreement, capacitance_deck, capacitance_result
    from unfloat_audit.liberty import discover_corners, find_corner
    from unfloat_audit.pool import Pool

    corner = find_corner(discover_corners(kit.liberty_dir, kit.liberty_glob), "tt_025C_1v80")
    setup, _ = characterise.prepare(kit, corner, kit.cell(CELL), "extracted", tmp_path)
    charge_deck, admittance = capacitance_deck(setup), admittance_deck(setup)
    charge_values, admittance_values = Pool(tmp_path, jobs=2, progress=io.StringIO()).run([charge_deck, admittance])
    charge = capacitance_result(setup, charge_values, charge_deck.name).output[1]
    second = admittance_result(setup, admittance_values, admittance.name).output[1]

    # A high, where the extracted value is the larger; the plain netlist gives 1.60 fF here
    assert 3.0e-15 < charge < 4.0e-15
    assert abs(charge - second) <= OUTPUT_BOUND
    assert agreement(CELL, "Z", "three-state output", "A high", charge, second).passed
    assert not agreement(CELL, "Z", "three-state output", "A high", 2 * charge, second).passed
    assert not agreement(CELL, "Z", "three-state output", "A high", charge / 2, second).passed


def test_a_script_error_ends_magic_without_a_netlist(kit, tmp_path):
    script = tmp_path / "garbled.tcl"
    script.write_text("nosuchcommand\n")

    with pytest.raises(NetlistError, match=f"{CELL}: Magic wrote no netlist .*magic.log"):
        extraction.run_magic(kit, kit.cell(CELL), tmp_path / "run", script)

    assert "nosuchcommand" in (tmp_path / "run" / "magic.log").read_text()
