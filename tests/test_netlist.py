import dataclasses
import os

import pytest

from unfloat_audit.kit import load_kit
from unfloat_audit.netlist import NetlistError, write_plain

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
