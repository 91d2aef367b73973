import dataclasses
import os

import pytest

from unfloat_audit.characterise import release_gates
from unfloat_audit.kit import load_kit
from unfloat_audit.netlist import NetlistError, stack_gates, subcircuit, write_plain

EBUFN_PORTS = ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")

DEVICES = """X0 VGND TE_B a_193_369# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_531_47# a_27_47# Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
"""


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def kit_with_spice(kit, path, text):
    path.write_text(text)
    return dataclasses.replace(kit, spice=path)


def test_write_plain_copies_the_kit_subcircuit(kit, tmp_path):
    cell = kit.cell("ebufn_1")

    path = write_plain(kit, cell, tmp_path / "netlists")

    assert path == tmp_path / "netlists" / "sky130_fd_sc_hd__ebufn_1.spice"
    lines = path.read_text().splitlines()
    assert lines[0] == f"* sky130_fd_sc_hd__ebufn_1, copied from {kit.spice}"
    assert lines[1].split() == [".subckt", "sky130_fd_sc_hd__ebufn_1", *EBUFN_PORTS]
    assert lines[-1].split()[0] == ".ends"

    # the block as it stands in the kit file
    kit_lines = kit.spice.read_text().splitlines()
    start = kit_lines.index(lines[1])
    assert kit_lines[start : start + len(lines) - 1] == lines[1:]
    assert not any(line.lower().startswith(".subckt") for line in lines[2:])


def test_write_plain_leaves_an_unchanged_copy_alone(kit, tmp_path):
    cell = kit.cell("einvp_1")
    path = write_plain(kit, cell, tmp_path)
    os.utime(path, ns=(1_000_000_000, 1_000_000_000))

    write_plain(kit, cell, tmp_path)

    assert path.stat().st_mtime_ns == 1_000_000_000
    assert path.read_text().splitlines()[1].split()[2:] == ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"]


@pytest.mark.parametrize(
    "ports",
    [
        ("TE_B", "A", "VGND", "VNB", "VPB", "VPWR", "Z"),
        ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR"),
        ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z", "KAPWR"),
    ],
    ids=["order", "one fewer", "one more"],
)
def test_port_mismatch_fails(kit, tmp_path, ports):
    cell = dataclasses.replace(kit.cell("ebufn_1"), ports=ports)

    with pytest.raises(NetlistError, match="sky130_fd_sc_hd__ebufn_1 has ports .* the kit description says"):
        write_plain(kit, cell, tmp_path)

    assert not (tmp_path / "sky130_fd_sc_hd__ebufn_1.spice").exists()


def test_missing_subcircuit_fails(kit, tmp_path):
    spice = kit_with_spice(kit, tmp_path / "cells.spice", f".subckt sky130_fd_sc_hd__einvp_1 A TE VGND VNB VPB VPWR Z\n{DEVICES}.ends\n")

    with pytest.raises(NetlistError, match=f"{spice.spice}: no subcircuit sky130_fd_sc_hd__ebufn_1"):
        write_plain(spice, kit.cell("ebufn_1"), tmp_path / "netlists")


def test_a_longer_name_is_not_taken_for_the_cell(kit, tmp_path):
    text = (
        f".subckt sky130_fd_sc_hd__ebufn_1_wide A TE_B VGND VNB VPB VPWR Z Y\n{DEVICES}.ends\n"
        f".SUBCKT sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z\n{DEVICES}.ENDS sky130_fd_sc_hd__ebufn_1\n"
    )
    spice = kit_with_spice(kit, tmp_path / "cells.spice", text)

    path = write_plain(spice, kit.cell("ebufn_1"), tmp_path / "netlists")

    lines = path.read_text().splitlines()
    assert lines[1] == ".SUBCKT sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z"
    assert lines[-1] == ".ENDS sky130_fd_sc_hd__ebufn_1"


def test_parameters_on_the_subcircuit_line_are_not_ports(kit, tmp_path):
    text = f".subckt sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z mult=1\n{DEVICES}.ends\n"
    spice = kit_with_spice(kit, tmp_path / "cells.spice", text)

    assert write_plain(spice, kit.cell("ebufn_1"), tmp_path / "netlists").is_file()


def test_ports_on_a_continuation_line(kit, tmp_path):
    text = f".subckt sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB\n+ VPB VPWR Z\n{DEVICES}.ends\n"
    spice = kit_with_spice(kit, tmp_path / "cells.spice", text)

    assert write_plain(spice, kit.cell("ebufn_1"), tmp_path / "netlists").is_file()


# output stacks

STACK_DEVICES = {"n": "nfet", "p": "pfet"}
INVERTER = """.subckt stack A TE VGND VNB VPB VPWR Z
X0 Z A mid_p VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 mid_p TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Z A mid_n VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 mid_n TE VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def planted_stack(line):
    return INVERTER.replace(".ends", line + "\n.ends")


@pytest.mark.parametrize(
    "cell, n, p",
    [
        ("ebufn_1", ("a_193_369#", "a_27_47#"), ("TE_B", "a_27_47#")),
        ("ebufn_2", ("a_214_47#", "a_27_47#"), ("TE_B", "a_27_47#")),
        ("ebufn_8", ("a_116_47#", "a_301_47#"), ("TE_B", "a_116_47#")),
        ("einvp_1", ("A", "TE"), ("A", "a_27_47#")),
        ("einvp_8", ("A", "TE"), ("A", "a_27_47#")),
        ("einvn_4", ("A", "a_27_47#"), ("A", "TE_B")),
    ],
)
def test_kit_cell_stack_gates(kit, cell, n, p):
    name = kit.cell(cell).name
    block = subcircuit(kit.spice.read_text(), name, kit.spice)

    gates = stack_gates(block, "Z", kit.supplies["power"], kit.supplies["ground"], kit.devices, name)

    assert gates == {"n": n, "p": p}


def test_dangling_branch_adds_no_gate():
    block = planted_stack("X4 mid_p B stub VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u")

    assert stack_gates(block, "Z", "VPWR", "VGND", STACK_DEVICES, "stack.spice")["p"] == ("A", "TE")


def test_stack_cut_open_fails():
    block = INVERTER.replace("mid_p TE VPWR", "cut TE VPWR")

    with pytest.raises(NetlistError, match="^stack.spice: no p transistor path from output Z reaches VPWR"):
        stack_gates(block, "Z", "VPWR", "VGND", STACK_DEVICES, "stack.spice")


def test_garbled_transistor_line_fails():
    block = planted_stack("X4 Z A VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")

    with pytest.raises(NetlistError, match="^stack.spice: X4 has 3 nodes, not the four of a transistor"):
        stack_gates(block, "Z", "VPWR", "VGND", STACK_DEVICES, "stack.spice")


def test_unknown_model_fails():
    block = planted_stack("X4 Z A VGND VNB sky130_fd_pr__res_generic_po w=330000u l=1e+06u")

    with pytest.raises(NetlistError, match="^stack.spice: X4 uses model sky130_fd_pr__res_generic_po"):
        stack_gates(block, "Z", "VPWR", "VGND", STACK_DEVICES, "stack.spice")


def test_missing_output_port_fails():
    with pytest.raises(NetlistError, match="^stack.spice: no output port Y"):
        stack_gates(INVERTER, "Y", "VPWR", "VGND", STACK_DEVICES, "stack.spice")


def test_parallel_fingers_are_listed_once():
    block = planted_stack("X4 mid_n A Z VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX5 VGND TE mid_n VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")

    assert stack_gates(block, "Z", "VPWR", "VGND", STACK_DEVICES, "stack.spice")["n"] == ("A", "TE")


def test_stack_of_three_in_series():
    block = INVERTER.replace("mid_n TE VGND", "mid_n TE low_n").replace(".ends", "X4 low_n B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends")

    assert stack_gates(block, "Z", "VPWR", "VGND", STACK_DEVICES, "stack.spice")["n"] == ("A", "B", "TE")


@pytest.mark.parametrize("edge, stack, off", [("rise", ("a_193_369#", "a_27_47#"), 0), ("fall", ("TE_B", "a_27_47#"), 1)])
def test_0_to_z_releases_the_pull_down_stack_and_1_to_z_the_pull_up(kit, tmp_path, edge, stack, off):
    cell = kit.cell("ebufn_1")
    netlist = write_plain(kit, cell, tmp_path)

    assert release_gates(kit, cell, netlist)[edge] == (stack, off)
