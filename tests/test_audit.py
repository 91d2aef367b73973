import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from unfloat_audit import audit as auditing
from unfloat_audit.audit import (
    CAPACITANCE_FACTOR,
    AuditError,
    CapacitanceRow,
    Logic,
    audit_cell,
    classify,
    extremes,
    states_result,
    supply_types,
)
from unfloat_audit.kit import Cell, load_kit
from unfloat_audit.liberty import LibertyError, LibertyFile, scan_groups
from unfloat_audit.netlist import NetlistError, port_roles
from unfloat_audit.results import SimulationError

CASES = Path(__file__).parent / "cases"
EBUFN_CASE = CASES / "audit_ebufn.lib"
INVERTER_CASE = CASES / "audit_inverters.lib"
CORNER = "tt_025C_1v80"
VDD = 1.8

TYPES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
OUTPUT_CAPACITANCE = {0: 1.34e-15, 1: 1.60e-15}

# Z as the transistors drive it, keyed by (A, enable)
LEVELS = {
    "ebufn_1": ("TE_B", {(0, 0): "0", (1, 0): "1", (0, 1): "Z", (1, 1): "Z"}),
    "einvp_1": ("TE", {(0, 0): "Z", (1, 0): "Z", (0, 1): "1", (1, 1): "0"}),
    "einvn_4": ("TE_B", {(0, 0): "1", (1, 0): "0", (0, 1): "Z", (1, 1): "Z"}),
}

ENABLE_SENSE = 'timing_sense : "negative_unate";\n                timing_type : "three_state_enable";'
DISABLE_SENSE = 'timing_sense : "positive_unate";\n                timing_type : "three_state_disable";'
DISABLE_RELATED = 'related_pin : "TE_B";\n                timing_sense : "positive_unate";\n                timing_type : "three_state_disable";'
DISABLE_GROUP = """            timing () {
                fall_transition ("scalar") {
                    values("0.0500000000");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
"""
VNB_TYPE = 'pg_pin ("VNB") {\n            pg_type : "pwell";'
VPB_GROUP = '        pg_pin ("VPB") {\n            pg_type : "nwell";\n        }\n'
VPB_TYPE = 'pg_pin ("VPB") {\n            pg_type : "nwell";'
Z_CAPACITANCE = "capacitance : 0.0018000000;"

# the written attribute of each cell, with enough of its neighbourhood to be the one place in its case file
THREE_STATE = {"ebufn_1": (EBUFN_CASE, 'three_state : "(TE_B)"'), "einvp_1": (INVERTER_CASE, 'three_state : "(TE\')"')}
FUNCTION = {
    "ebufn_1": (EBUFN_CASE, 'function : "(A)";\n            three_state : "(TE_B)"'),
    "einvn_4": (INVERTER_CASE, 'function : "(!A)";\n            three_state : "(TE_B)"'),
}


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def logic_of(cell):
    enable, levels = LEVELS[cell.name.removeprefix("sky130_fd_sc_hd__")]
    return Logic(cell.name, "A", enable, levels)


def edited(folder, *changes, case=EBUFN_CASE):
    """A copy of a case file with each (old, new) change made at its one place."""
    text = case.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / case.name
    path.write_text(text)
    return path


def line_of(path, fragment):
    lines = [number for number, line in enumerate(Path(path).read_text().splitlines(), 1) if fragment in line]
    assert len(lines) == 1, fragment
    return lines[0]


def audit(kit, path, name="ebufn_1", output_capacitance=None):
    cell = kit.cell(name)
    return audit_cell(LibertyFile(path), CORNER, cell, logic_of(cell), TYPES, output_capacitance or OUTPUT_CAPACITANCE)


def items(findings):
    return [(finding.item, finding.pin, finding.kit, finding.measured) for finding in findings]


# clean cells


@pytest.mark.parametrize(
    "path, name, capacitance",
    [(EBUFN_CASE, "ebufn_1", "0.0018000000"), (INVERTER_CASE, "einvp_1", "0.0018000000"), (INVERTER_CASE, "einvn_4", "0.0017000000")],
)
def test_cell_that_agrees_with_the_transistors_gives_no_finding(kit, path, name, capacitance):
    findings, row = audit(kit, path, name)

    assert findings == []
    assert row.file == path.name
    assert row.line == line_of(path, f"capacitance : {capacitance};")
    assert row.kit == pytest.approx(float(capacitance) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("name", ["ebufn_1", "einvp_1"])
def test_hand_written_types_are_those_of_the_kit_transistors(kit, name):
    assert supply_types(kit, kit.cell(name)) == TYPES


# garbled input


@pytest.mark.parametrize(
    "old, new, garbled",
    [
        ('function : "(A)"', 'function : "A &"', '"A &"'),
        ('three_state : "(TE_B)"', 'three_state : "(TE_B"', '"(TE_B"'),
        (DISABLE_SENSE, DISABLE_SENSE.replace("positive_unate", "positive_unat"), '"positive_unat"'),
        (VPB_TYPE, VPB_TYPE.replace('"nwell"', '"nwel"'), '"nwel"'),
        (Z_CAPACITANCE, "capacitance : 0.00180O0000;", "0.00180O0000"),
    ],
    ids=["function", "three_state", "timing_sense", "pg_type", "capacitance"],
)
def test_garbled_attribute_fails_naming_file_and_line(kit, tmp_path, old, new, garbled):
    path = edited(tmp_path, (old, new))
    line = line_of(path, garbled)

    with pytest.raises(AuditError) as caught:
        audit(kit, path)

    assert f"{path}:{line}:" in str(caught.value)
    assert garbled.strip('"') in str(caught.value)


def test_text_that_is_not_liberty_fails_naming_file_and_line(kit, tmp_path):
    path = edited(tmp_path, ('function : "(A)";', 'function : "(A)";\n            @@ not liberty @@'))

    with pytest.raises((LibertyError, AuditError), match=f"{re.escape(str(path))}:{line_of(path, '@@')}: cannot read"):
        audit(kit, path)


@pytest.mark.parametrize(
    "text, line, message",
    [
        ("cell (x) {\n  pin (Z) {\n  }\n  }\n}\n", 5, "'}' closes no group"),
        ("cell (x) {\n  pin (Z) {\n    timing () {\n  }\n}\n", 1, "group cell is not closed"),
    ],
    ids=["stray brace", "unclosed group"],
)
def test_scanned_text_with_unbalanced_braces_fails(text, line, message):
    with pytest.raises(LibertyError, match=f"^case.lib:{line}: {message}$"):
        scan_groups(text, "case.lib")


@pytest.mark.parametrize(
    "old, new",
    [
        pytest.param(
            'timing_type : "three_state_enable";\n            }\n', 'timing_type : "three_state_enable";\n',
            id="unclosed timing group",
        ),
        pytest.param(
            'timing_type : "three_state_disable";\n            }\n', 'timing_type : "three_state_disable";\n            }\n            }\n',
            id="stray brace",
        ),
        pytest.param(
            "    }\n}\n", "",
            id="unclosed cell",
        ),
    ],
)
def test_cell_with_unbalanced_braces_fails_naming_file_and_line(kit, tmp_path, old, new):
    path = edited(tmp_path, (old, new))

    with pytest.raises((LibertyError, AuditError), match=rf"{re.escape(str(path))}:\d+: "):
        audit(kit, path)


# pg_pin


def test_missing_pg_pin_is_one_finding(kit, tmp_path):
    findings, _ = audit(kit, edited(tmp_path, (VPB_GROUP, "")))

    assert items(findings) == [("pg_pin", "VPB", "none", "nwell")]
    assert findings[0].line == line_of(EBUFN_CASE, 'cell ("sky130_fd_sc_hd__ebufn_1")')


def test_swapped_pg_types_are_two_findings(kit, tmp_path):
    path = edited(tmp_path, (VNB_TYPE, VNB_TYPE.replace("pwell", "nwell")), (VPB_TYPE, VPB_TYPE.replace("nwell", "pwell")))

    findings, _ = audit(kit, path)

    assert items(findings) == [("pg_pin", "VNB", "nwell", "pwell"), ("pg_pin", "VPB", "pwell", "nwell")]
    assert [finding.line for finding in findings] == [line_of(path, '"nwell"'), line_of(path, '"pwell"')]


# three-state arcs


def test_flipped_enable_sense_is_one_finding(kit, tmp_path):
    path = edited(tmp_path, (ENABLE_SENSE, ENABLE_SENSE.replace("negative_unate", "positive_unate")))

    findings, _ = audit(kit, path)

    assert items(findings) == [("timing_sense", "Z", "positive_unate", "negative_unate")]
    assert findings[0].line == line_of(path, 'timing_type : "three_state_enable"') - 1
    assert findings[0].file == path.name
    assert findings[0].corner == CORNER


def test_both_senses_flipped_are_two_findings(kit, tmp_path):
    path = edited(
        tmp_path,
        (ENABLE_SENSE, ENABLE_SENSE.replace("negative_unate", "positive_unate")),
        (DISABLE_SENSE, DISABLE_SENSE.replace("positive_unate", "negative_unate")),
    )

    findings, _ = audit(kit, path)

    assert items(findings) == [
        ("timing_sense", "Z", "positive_unate", "negative_unate"),
        ("timing_sense", "Z", "negative_unate", "positive_unate"),
    ]


def test_disable_arc_related_to_the_data_pin_is_one_finding(kit, tmp_path):
    path = edited(tmp_path, (DISABLE_RELATED, DISABLE_RELATED.replace('"TE_B"', '"A"')))

    findings, _ = audit(kit, path)

    assert items(findings) == [("related_pin", "Z", "A", "TE_B")]
    assert findings[0].line == line_of(path, 'timing_type : "three_state_disable"') - 2


def test_missing_disable_arc_is_a_timing_type_finding(kit, tmp_path):
    findings, _ = audit(kit, edited(tmp_path, (DISABLE_GROUP, "")))

    assert items(findings) == [("timing_type", "Z", "none", "three_state_disable")]
    assert findings[0].line == line_of(EBUFN_CASE, 'pin ("Z")')


# three_state and function as Boolean functions


@pytest.mark.parametrize(
    "name, written, finding",
    [
        ("ebufn_1", "(TE_B)", False),
        ("ebufn_1", "TE_B", False),
        ("ebufn_1", "!(TE_B')", False),
        ("ebufn_1", "(TE_B')", True),
        ("ebufn_1", "!TE_B", True),
        ("einvp_1", "(TE')", False),
        ("einvp_1", "!TE", False),
        ("einvp_1", "(TE)", True),
    ],
)
def test_three_state_compared_as_a_function(kit, tmp_path, name, written, finding):
    case, old = THREE_STATE[name]
    path = edited(tmp_path, (old, f'three_state : "{written}"'), case=case)

    findings, _ = audit(kit, path, name)

    assert [(finding.item, finding.kit, finding.line) for finding in findings] == (
        [("three_state", written, line_of(path, f'three_state : "{written}"'))] if finding else []
    )


@pytest.mark.parametrize(
    "name, written, finding",
    [
        ("ebufn_1", "(A)", False),
        ("ebufn_1", "A", False),
        ("ebufn_1", "A&1", False),
        ("ebufn_1", "A|0", False),
        ("ebufn_1", "(!A)", True),
        ("einvn_4", "(!A)", False),
        ("einvn_4", "(A)", True),
    ],
)
def test_function_compared_as_a_function(kit, tmp_path, name, written, finding):
    case, old = FUNCTION[name]
    path = edited(tmp_path, (old, f'function : "{written}";\n            three_state : "(TE_B)"'), case=case)

    findings, _ = audit(kit, path, name)

    assert [(finding.item, finding.kit) for finding in findings] == ([("function", written)] if finding else [])


def test_function_of_a_pin_the_cell_lacks_is_a_finding(kit, tmp_path):
    findings, _ = audit(kit, edited(tmp_path, ('function : "(A)"', 'function : "B"')))

    assert [(finding.item, finding.kit) for finding in findings] == [("function", "B")]
    assert "['B']" in findings[0].error


def test_function_of_the_output_itself_is_a_finding(kit, tmp_path):
    findings, _ = audit(kit, edited(tmp_path, ('function : "(A)"', 'function : "Z"')))

    assert [(finding.item, finding.kit) for finding in findings] == [("function", "Z")]


def test_enable_arcs_split_by_edge_count_as_the_arcs(kit, tmp_path):
    changes = (
        ('timing_type : "three_state_enable";', 'timing_type : "three_state_enable_rise";'),
        ('timing_type : "three_state_disable";', 'timing_type : "three_state_disable_fall";'),
    )
    findings, _ = audit(kit, edited(tmp_path, *changes))

    assert findings == []


def test_split_enable_arc_with_a_flipped_sense_is_a_finding(kit, tmp_path):
    changes = ((ENABLE_SENSE, ENABLE_SENSE.replace("negative_unate", "positive_unate").replace("three_state_enable", "three_state_enable_fall")),)
    findings, _ = audit(kit, edited(tmp_path, *changes))

    assert items(findings) == [("timing_sense", "Z", "positive_unate", "negative_unate")]


# Z capacitance


@pytest.mark.parametrize(
    "ratio, finding",
    [
        (CAPACITANCE_FACTOR * 1.001, True),
        (CAPACITANCE_FACTOR * 0.999, False),
        (1 / CAPACITANCE_FACTOR / 1.001, True),
        (1.001 / CAPACITANCE_FACTOR, False),
    ],
    ids=["above", "just below the upper bound", "below", "just above the lower bound"],
)
def test_capacitance_past_the_factor_is_a_finding(kit, tmp_path, ratio, finding):
    larger = max(OUTPUT_CAPACITANCE.values())
    path = edited(tmp_path, (Z_CAPACITANCE, f"capacitance : {larger * ratio / 1e-12:.10f};"))

    findings, row = audit(kit, path)

    assert [item[0] for item in items(findings)] == (["capacitance"] if finding else [])
    assert row.kit / larger == pytest.approx(ratio, rel=1e-6)
    if finding:
        assert findings[0].line == line_of(EBUFN_CASE, Z_CAPACITANCE)
        assert findings[0].measured == "1.6000 fF (A high)"


@pytest.mark.parametrize(
    "output_capacitance, larger",
    [({0: 1.6e-15, 1: 1.3e-15}, 0), ({0: 1.3e-15, 1: 1.6e-15}, 1)],
    ids=["A low larger", "A high larger"],
)
def test_capacitance_row_names_the_larger_level(kit, output_capacitance, larger):
    _, row = audit(kit, EBUFN_CASE, output_capacitance=output_capacitance)

    assert row.larger == larger
    assert (row.data_low, row.data_high) == (output_capacitance[0], output_capacitance[1])
    assert row.error == pytest.approx(row.kit / 1.6e-15 - 1, rel=1e-12)
    assert row.error == pytest.approx(0.125, rel=1e-9)


def row(cell, error):
    return CapacitanceRow("case.lib", 1, f"corner_{error}", cell, 1e-15, 1e-15, 1e-15, 0, error)


@pytest.mark.parametrize("least_first", [True, False], ids=["least first", "least last"])
def test_extremes_pick_least_and_greatest_error_per_cell(least_first):
    least, middle, greatest = row("ebufn_1", -0.2), row("ebufn_1", 0.05), row("ebufn_1", 0.3)
    other = row("einvp_1", 0.4)
    ordered = [least, middle, greatest] if least_first else [greatest, middle, least]

    chosen = extremes([ordered[0], other, *ordered[1:]])

    assert chosen["ebufn_1"][0] is least
    assert chosen["ebufn_1"][1] is greatest
    assert chosen["einvp_1"] == (other, other)


# logic states


@pytest.mark.parametrize(
    "low, high, level",
    [
        (VDD, VDD, "1"),
        (0.9 * VDD + 1e-3, 0.9 * VDD + 1e-3, "1"),
        (0.0, 0.0, "0"),
        (0.1 * VDD - 1e-3, 0.1 * VDD - 1e-3, "0"),
        (0.0, VDD, "Z"),
        (0.1 * VDD - 1e-3, 0.9 * VDD + 1e-3, "Z"),
    ],
)
def test_classify_within_the_rail_limits(low, high, level):
    assert classify(low, high, VDD, "states.case") == level


@pytest.mark.parametrize(
    "low, high",
    [
        (0.9 * VDD - 1e-3, VDD),
        (VDD, 0.9 * VDD - 1e-3),
        (0.1 * VDD + 1e-3, 0.0),
        (0.0, 0.1 * VDD + 1e-3),
        (0.1 * VDD + 1e-3, VDD),
        (0.0, 0.9 * VDD - 1e-3),
    ],
    ids=["high pulled low", "high pulled high", "low pulled low", "low pulled high", "floating pulled low", "floating pulled high"],
)
def test_classify_past_a_rail_limit_fails(low, high):
    with pytest.raises(SimulationError, match="^states.case: Z is neither driven nor floating"):
        classify(low, high, VDD, "states.case")


@pytest.mark.parametrize("name, enable, level", [("ebufn_1", "TE_B", 0), ("einvp_1", "TE", 1)])
def test_enable_pin_and_level(kit, name, enable, level):
    logic = logic_of(kit.cell(name))

    assert logic.enable_pin == enable
    assert logic.enabled_level == level


@pytest.mark.parametrize(
    "levels",
    [
        {(0, 0): "0", (1, 0): "1", (0, 1): "0", (1, 1): "1"},
        {(0, 0): "0", (1, 0): "1", (0, 1): "1", (1, 1): "Z"},
        {(0, 0): "Z", (1, 0): "Z", (0, 1): "Z", (1, 1): "Z"},
    ],
    ids=["never floats", "both pins decide", "always floats"],
)
def test_logic_without_one_enable_pin_fails(levels):
    logic = Logic("sky130_fd_sc_hd__ebufn_1", "A", "TE_B", levels)

    with pytest.raises(AuditError, match="^sky130_fd_sc_hd__ebufn_1: "):
        logic.enable_pin
    with pytest.raises(AuditError, match="^sky130_fd_sc_hd__ebufn_1: "):
        logic.enabled_level


def states_values():
    values = {}
    for (data, enable), level in LEVELS["ebufn_1"][1].items():
        for pull in (0, 1):
            values[f"z_{data}_{enable}_{pull}"] = VDD * (pull if level == "Z" else int(level))
    return values


def test_states_result_gives_the_logic(kit):
    setup = SimpleNamespace(cell=kit.cell("ebufn_1"), vdd=VDD)

    logic = states_result(setup, states_values(), "states.case")

    assert logic == logic_of(setup.cell)


def test_states_result_with_a_missing_measurement_fails(kit):
    setup = SimpleNamespace(cell=kit.cell("ebufn_1"), vdd=VDD)
    values = states_values()
    del values["z_1_1_0"]

    with pytest.raises(SimulationError, match="^states.case: measurement z_1_1_0 missing"):
        states_result(setup, values, "states.case")


# pg_type from the transistors

DEVICES = {"n": "nfet", "p": "pfet"}
TIED = """.subckt tied A Z VGND VNB VPB VPWR
X0 Z A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Z TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
"""


def test_body_tied_to_the_power_port_keeps_primary_power():
    types = port_roles(TIED, ["VGND", "VNB", "VPB", "VPWR"], DEVICES, "tied.spice")

    assert types == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


@pytest.mark.parametrize(
    "line, message",
    [
        ("X3 Z A VGND sky130_fd_pr__res_generic_po w=330000u l=1e+06u", "X3 uses model sky130_fd_pr__res_generic_po"),
        ("X3 Z A VGND VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u", "port VGND is the rail of both n and p transistors"),
    ],
    ids=["unknown model", "rail of both kinds"],
)
def test_subcircuit_the_pg_types_cannot_come_from_fails(line, message):
    block = TIED.replace(".ends", line + "\n.ends")

    with pytest.raises(NetlistError, match=f"^tied.spice: {message}"):
        port_roles(block, ["VGND", "VNB", "VPB", "VPWR"], DEVICES, "tied.spice")


@pytest.mark.parametrize("low, high, text", [(1.30e-15, 1.46e-15, "A high"), (1.46e-15, 1.30e-15, "A low"), (1.30e-15, 1.44e-15, "A either, within 0.15 fF")])
def test_larger_level_is_named_only_past_the_bound(low, high, text):
    row = CapacitanceRow("case.lib", 1, CORNER, "ebufn_1", 2e-15, low, high, int(high > low), 0.0)

    assert row.larger_text("A") == text


class CountingPool:
    """Answers each audit deck as ebufn_1 behaves, with 1 fF of driver-off charge per volt, and keeps the decks."""

    def __init__(self):
        self.decks = []

    def run(self, decks):
        self.decks += decks
        answers = []
        for deck in decks:
            vdd = float(re.search(r"\.param vdd=(\S+)", deck.text).group(1))
            values = {}
            for data in (0, 1):
                for enable in (0, 1):
                    for pull in (0, 1):
                        values[f"z_{data}_{enable}_{pull}"] = vdd * (pull if enable else data)
            for data in (0, 1):
                for k in range(36):
                    values[f"zq_{data}_up_{k}"] = -1e-15 * vdd / 36
                    values[f"zq_{data}_down_{k}"] = 1e-15 * vdd / 36
            answers.append(values)
        return answers


def test_each_point_runs_once_for_each_cell_however_many_files_it_has(kit, tmp_path):
    from unfloat_audit.audit import audit_points
    from unfloat_audit.liberty import discover_corners

    corners = discover_corners(kit.liberty_dir, kit.liberty_glob)
    pool = CountingPool()
    measured = audit_points(pool, kit, corners, [kit.cell("ebufn_1")], "plain", tmp_path)

    assert sum(len(corner.files) for corner in corners) == 18
    assert len(pool.decks) == len(corners) == 16
    assert len({deck.name for deck in pool.decks}) == 16
    logic, output = measured[("ff_n40C_1v95", "sky130_fd_sc_hd__ebufn_1")]
    assert logic.enable_pin == "TE_B" and output == pytest.approx({0: 1e-15, 1: 1e-15})


def test_findings_table_counts_every_item_of_each_file():
    from unfloat_audit.audit import Finding, findings_table

    findings = [
        Finding("a.lib", 1, "tt_025C_1v80", "ebufn_1", "Z", "capacitance", "2.26 fF", "1.60 fF", "+41.7 %"),
        Finding("a.lib", None, "tt_025C_1v80", "ebufn_1", "Z", "disable", "tables", "c_inf at 28 kit entries", "median -37.7 ps"),
        Finding("b.lib", 9, "ff_100C_1v95", "ebufn_1", "VPB", "pg_pin", "none", "nwell", "no pg_pin"),
    ]

    rows = findings_table({"plain": findings}, [("a.lib", "tt_025C_1v80"), ("b.lib", "ff_100C_1v95")]).splitlines()[2:]

    assert [row.split("|")[-2].strip() for row in rows] == ["2", "1"]
    assert sum(int(cell) for row in rows for cell in row.split("|")[3:-2]) == 3


def test_findings_table_gives_each_variant_its_own_count():
    from unfloat_audit.audit import ITEMS, Finding, findings_table

    capacitance = Finding("a.lib", 1, "tt_025C_1v80", "ebufn_1", "Z", "capacitance", "2.26 fF", "1.60 fF", "+41.7 %")
    pg_pin = Finding("a.lib", 9, "tt_025C_1v80", "ebufn_1", "VPB", "pg_pin", "none", "nwell", "no pg_pin")

    [row] = findings_table({"plain": [capacitance, pg_pin], "extracted": [pg_pin]}, [("a.lib", "tt_025C_1v80")]).splitlines()[2:]

    cells = [cell.strip() for cell in row.split("|")[3:-1]]
    assert cells[ITEMS.index("capacitance")] == "1 / 0"
    assert cells[ITEMS.index("pg_pin")] == "1 / 1"
    assert cells[-1] == "2 / 1"


def pin_case(kit, kit_capacitance=2e-15):
    cell = kit.cell("ebufn_1")
    pins = {name: SimpleNamespace(capacitance=value) for name, value in (("A", 1.8e-15), ("TE_B", 3.1e-15), ("Z", kit_capacitance))}
    kit_cells = {cell.name: SimpleNamespace(name=cell.name, pins=pins)}
    values = {"data_rise": 1.30e-15, "data_fall": 1.35e-15, "enable_rise": 2.3e-15, "enable_fall": 2.2e-15, "output": 1.6e-15}
    extracted = {**values, "data_fall": 1.95e-15, "data_rise": 1.98e-15, "output": 3.4e-15}
    records = {"plain": {cell.name: {"capacitance": values}}, "extracted": {cell.name: {"capacitance": extracted}}}
    wiring = {cell.name: {"A": 0.48e-15, "TE_B": 0.5e-15, "Z": 0.75e-15}}
    return cell, kit_cells, records, wiring


def test_pin_capacitance_takes_the_larger_edge_against_the_kit_by_hand(kit):
    from unfloat_audit.audit import pin_capacitances, pin_table

    cell, kit_cells, records, wiring = pin_case(kit)

    pins = {pin.pin: pin for pin in pin_capacitances([cell], kit_cells, records, wiring)}

    # A: plain max(1.30, 1.35) = 1.35 fF against 1.8 fF is -25 %; extracted max(1.98, 1.95) = 1.98 fF is +10 %
    assert pins["A"].written == {"plain": 1.35e-15, "extracted": 1.98e-15}
    assert pins["A"].error("plain") == pytest.approx(-0.25, rel=1e-9)
    assert pins["A"].error("extracted") == pytest.approx(0.10, rel=1e-9)
    # TE_B: the rise edge is the larger here
    assert pins["TE_B"].written["plain"] == 2.3e-15
    assert pins["Z"].error("extracted") == pytest.approx(0.7, rel=1e-9)
    row = [line for line in pin_table(list(pins.values()), ["plain", "extracted"]).splitlines() if "| A |" in line][0]
    assert row == "| sky130_fd_sc_hd__ebufn_1 | A | 1.800 | 1.350 | -25.0 % | 1.980 | +10.0 % | 0.480 |"


def test_a_kit_pin_without_capacitance_fails(kit):
    from unfloat_audit.audit import pin_capacitances

    cell, kit_cells, records, wiring = pin_case(kit, kit_capacitance=None)

    with pytest.raises(AuditError, match="the kit gives pin Z no capacitance"):
        pin_capacitances([cell], kit_cells, records, wiring)


def test_pin_table_without_the_extracted_netlist_gives_no_wiring(kit):
    from unfloat_audit.audit import pin_capacitances, pin_table

    cell, kit_cells, records, wiring = pin_case(kit)
    pins = pin_capacitances([cell], kit_cells, {"plain": records["plain"]}, {cell.name: dict.fromkeys(wiring[cell.name])})

    row = [line for line in pin_table(pins, ["plain"]).splitlines() if "| Z |" in line][0]
    assert row == "| sky130_fd_sc_hd__ebufn_1 | Z | 2.000 | 1.600 | -20.0 % | none |"


@pytest.mark.parametrize("reverse", [False, True], ids=["as listed", "reversed"])
def test_input_gap_counts_the_inputs_nearer_the_kit_by_hand(reverse):
    from unfloat_audit.audit import PinCapacitance, input_gap

    pins = [
        PinCapacitance("c", "A", "Z", 2.0, {"plain": 1.5, "extracted": 2.2}, 0.5),
        PinCapacitance("c", "TE_B", "Z", 2.0, {"plain": 1.9, "extracted": 2.4}, 0.5),
        PinCapacitance("c", "Z", "Z", 2.0, {"plain": 1.0, "extracted": 2.0}, 0.5),
    ]

    [text, _] = input_gap(pins[::-1] if reverse else pins, ["plain", "extracted"])

    # A: -25 % and +10 %; TE_B: -5 % and +20 %; Z is no input
    assert text == (
        "On the inputs the plain values lie -25.0 % to -5.0 % from the kit's and the extracted ones +10.0 % to +20.0 %."
        " The extracted value lies nearer the kit's on 1 of 2 input pins."
    )
    assert input_gap(pins, ["plain"]) == []


def test_csv_rows_carry_their_variant_in_the_order_the_variants_ran():
    from unfloat_audit.audit import CAPACITANCE_COLUMNS, FINDING_COLUMNS, Finding, capacitance_csv, findings_csv

    finding = Finding("a.lib", 1, CORNER, "ebufn_1", "Z", "capacitance", "2.26 fF", "1.60 fF", "+41.7 %")
    findings = findings_csv({"plain": [finding], "extracted": [finding, finding]}).splitlines()
    rows = capacitance_csv({"extracted": [row("ebufn_1", 0.1)], "plain": [row("ebufn_1", -0.2)]}, {"ebufn_1": "A"}).splitlines()

    assert findings[0].split(",") == list(FINDING_COLUMNS)
    assert [line.split(",")[0] for line in findings[1:]] == ["plain", "extracted", "extracted"]
    assert rows[0].split(",") == list(CAPACITANCE_COLUMNS)
    assert [(line.split(",")[0], line.split(",")[-1]) for line in rows[1:]] == [("extracted", "+10.00"), ("plain", "-20.00")]


# disable class against the kit

def summaries(disable_count=28, disable_median=-21.5e-12, reverse=False):
    from unfloat_audit.histograms import CLASSES, MEASURES, Summary

    found = []
    for arc_class in CLASSES:
        for measure in MEASURES:
            if arc_class == "disable" and measure == "delay":
                found.append(Summary(arc_class, measure, disable_count, disable_median, abs(disable_median), None))
            else:
                found.append(Summary(arc_class, measure, 40 if arc_class != "disable" else 0, 0.05, 0.07, None))
    return list(reversed(found)) if reverse else found


@pytest.mark.parametrize("reverse", [False, True])
def test_gates_text_counts_the_kit_entries_compared_and_the_limits_left_uncompared(reverse):
    from unfloat_audit.audit import gates_text

    found = {"plain": summaries(reverse=reverse), "extracted": summaries(0, float("nan"), reverse)}

    text = gates_text({"plain": 11.833, "extracted": None}, {"plain": 2, "extracted": 0}, found)

    assert (
        "On the plain netlist the gate for delays and slews is signoff's reference median, 11.833 % for this library over all of"
        " its entries. The disable class compares 28 kit entries with c_inf of the converged limits, and the entries of 2 limits"
        " over the load that did not converge are not compared."
    ) in text
    assert "The disable class compares 0 kit entries with c_inf of the converged limits, and the entries of 0 limits" in text
    assert "points" not in text


def test_gates_text_without_a_disable_summary_fails():
    from unfloat_audit.audit import gates_text

    chosen = [summary for summary in summaries() if summary.arc_class != "disable"]

    with pytest.raises(IndexError):
        gates_text({"plain": None}, {"plain": 0}, {"plain": chosen})


@pytest.mark.parametrize("reverse", [False, True])
def test_points_section_gives_the_disable_median_of_the_kit_entries_compared(reverse):
    from unfloat_audit.audit import points_section
    from unfloat_audit.corners import Point

    found = Point("ff_n40C_1v95", True, arcs_written=17, arcs_left_out=1, median=9.5, verdict="pass, 9 items")
    empty = Point("ss_100C_1v40", True, arcs_written=12, arcs_left_out=6, median=None, verdict="not judged")
    points = [("plain", found, summaries(14, -21.54e-12, reverse)), ("extracted", empty, summaries(0, float("nan"), reverse))]

    lines = points_section(points, {"plain": [], "extracted": []})

    assert "results there for every cell. The disable median is taken over the kit entries compared with c_inf. The kit median and" in lines
    rows = [line for line in lines if line.startswith("| ") and "_" in line.split("|")[1]]
    assert rows == [
        "| ff_n40C_1v95 | plain | 9.50 % | pass, 9 items | 17 | 1 | +5.00 % | +5.00 % | +5.00 % | +5.00 % | -21.5 ps (14 kit entries) |",
        "| ss_100C_1v40 | extracted | not judged | not judged | 12 | 6 | +5.00 % | +5.00 % | +5.00 % | +5.00 % | no limit converged |",
    ]
    assert not any(line.startswith("Not characterised") for line in lines)


def test_points_without_results_are_listed_on_each_variant():
    from unfloat_audit.audit import points_section
    from unfloat_audit.corners import Point

    found = Point("ff_n40C_1v95", True, arcs_written=18, arcs_left_out=0, median=9.5, verdict="pass, 9 items")

    lines = points_section([("plain", found, summaries())], {"plain": ["ss_100C_1v40"], "extracted": ["ff_n40C_1v95", "ss_100C_1v40"]})

    assert "Not characterised on the plain netlist: ss_100C_1v40." in lines
    assert "Not characterised on the extracted netlist: ff_n40C_1v95, ss_100C_1v40." in lines
    only = points_section([], {"plain": ["ss_100C_1v40"]})
    assert only[0] == "## Every other point" and not any(line.startswith("| Point") for line in only)
    assert "Not characterised on the plain netlist: ss_100C_1v40." in only
    assert points_section([], {"plain": [], "extracted": []}) == []


def test_points_section_without_a_disable_summary_fails():
    from unfloat_audit.audit import points_section
    from unfloat_audit.corners import Point

    chosen = [summary for summary in summaries() if summary.measure != "delay" or summary.arc_class != "disable"]

    with pytest.raises(KeyError):
        points_section([("plain", Point("ff_n40C_1v95", True), chosen)], {})


def test_a_variant_audited_on_fewer_cells_shows_its_pins_as_not_run():
    both = auditing.PinCapacitance("ebufn_1", "A", "Z", 1.5e-15, {"plain": 1.2e-15, "extracted": 1.6e-15}, 0.3e-15)
    plain_only = auditing.PinCapacitance("einvp_1", "A", "Z", 2.0e-15, {"plain": 1.8e-15}, 0.4e-15)

    table = auditing.pin_table([both, plain_only], ["plain", "extracted"])

    assert "| einvp_1 | A | 2.000 | 1.800 | -10.0 % | not run | n/a | 0.400 |" in table
    [sentence] = [line for line in auditing.input_gap([both, plain_only], ["plain", "extracted"]) if line]
    assert "nearer the kit's on 1 of 1 input pins" in sentence


# the kit's load index

INDEX_CASE = CASES / "load_index_sky130.lib"
IHP_CASE = CASES / "load_index_sg13g2.lib"
IHP_EBUFN = Cell("sg13g2_ebufn_2", ("Z", "A", "TE_B", "VDD", "VSS"), "A", "TE_B", "Z", "A", "TE_B")


class IhpFile(LibertyFile):
    """The header reader keys a point by the double underscore of a sky130 library name, which the IHP files lack, so
    the IHP case gives its units and template here."""

    header = SimpleNamespace(
        path=IHP_CASE, time_unit=1e-9, capacitance_unit=1e-12,
        templates={"TIMING_DELAY_7x7ds1": ("input_net_transition", "total_output_net_capacitance")},
    )


def sky130_index(kit, path=INDEX_CASE):
    return auditing.cell_index(LibertyFile(path), CORNER, kit.cell("ebufn_1"))


def ihp_index():
    return auditing.cell_index(IhpFile(IHP_CASE), "typ_1p20V_25C", IHP_EBUFN)


def test_sky130_tables_start_at_half_a_femtofarad_plus_the_capacitance(kit):
    index = sky130_index(kit)

    base, shared = auditing.kit_base([index])

    # 2.7599 fF less 2.2600 fF, on all ten two-dimensional tables; the disable transitions are scalar
    assert base == pytest.approx(0.4999e-15, abs=1e-21)
    assert shared == len(index.tables) == 10
    assert {tuple(index.matches(table, base)) for table in index.tables} == {("capacitance",)}
    finding = auditing.load_index_finding(index, base)
    assert (finding.item, finding.pin, finding.line) == ("load_index", "Z", line_of(INDEX_CASE, "capacitance : 0.0022600000"))
    assert finding.kit == "10 tables from 2.7599 fF, max_capacitance 75.9990 fF"
    assert finding.measured == "capacitance 2.2600 fF on 10 of 10 tables"

    # 78.2586 fF less 2.2600 fF is 75.9986 fF, 0.0004 fF under max_capacitance
    assert finding.error == "smallest load less it 0.4999 fF; max_capacitance +0.0004 fF from the largest load less it"


def test_sg13g2_tables_start_at_one_femtofarad_plus_the_edge_capacitance():
    index = ihp_index()

    base, shared = auditing.kit_base([index])

    # rise tables from 5.4993 fF and fall tables from 8.40361 fF, against 4.4993 and 7.40361 fF
    assert base == pytest.approx(1e-15, abs=1e-21)
    assert shared == len(index.tables) == 12
    found = {(table.arc, table.table): index.matches(table, base) for table in index.tables}
    assert found[("combinational", "cell_rise")] == ["rise_capacitance"]
    assert found[("three_state_enable", "fall_transition")] == ["fall_capacitance"]
    assert {tuple(names) for names in found.values()} == {("rise_capacitance",), ("fall_capacitance",)}
    offsets = index.offsets(base)
    assert offsets[("three_state_enable", "TE_B", "cell_rise")] == pytest.approx(4.4993e-15, rel=1e-12)
    assert offsets[("three_state_enable", "TE_B", "cell_fall")] == pytest.approx(7.40361e-15, rel=1e-12)
    finding = auditing.load_index_finding(index, base)
    assert finding.measured == "rise_capacitance 4.4993 fF on 6, fall_capacitance 7.4036 fF on 6 of 12 tables"


def test_each_kit_keeps_its_own_base(kit):
    sky130, ihp = sky130_index(kit), ihp_index()

    # read as one kit, the twelve IHP tables outnumber the ten sky130 ones, which then match no attribute
    base, shared = auditing.kit_base([sky130, ihp])

    assert base == pytest.approx(1e-15, abs=1e-21) and shared == 12
    finding = auditing.load_index_finding(sky130, base)
    assert finding.measured == "no attribute on 10 of 10 tables"
    assert finding.error == "no table starts at 1.0000 fF plus an attribute of Z"
    assert finding.line == line_of(INDEX_CASE, 'pin ("Z")')


def index_of(smallest, largest=80e-15, capacitance=2e-15, max_capacitance=None, cell="c", file="a.lib", **attributes):
    """One cell and file whose tables start at the given smallest loads."""
    attributes = {"capacitance": capacitance, **attributes}
    tables = tuple(auditing.IndexTable("combinational", "A", f"table{k}", load, largest) for k, load in enumerate(smallest))
    return auditing.CellIndex(file, 1, CORNER, cell, attributes, dict.fromkeys(attributes, 1), max_capacitance, tables)


@pytest.mark.parametrize("step, matched", [(0.0019e-15, True), (-0.0019e-15, True), (0.0021e-15, False), (-0.0021e-15, False)])
def test_a_remainder_just_past_the_tolerance_matches_no_attribute(step, matched):
    index = index_of([2.5e-15 + step])

    assert index.matches(index.tables[0], 0.5e-15) == (["capacitance"] if matched else [])


@pytest.mark.parametrize("step, close", [(0.0019e-15, True), (-0.0019e-15, True), (0.0021e-15, False), (-0.0021e-15, False)])
def test_max_capacitance_just_past_the_tolerance_is_not_within(step, close):
    index = index_of([2.5e-15], largest=80e-15, max_capacitance=78e-15 + step)

    difference = index.limit_difference(index.tables[0], 0.5e-15)

    assert difference == pytest.approx(step, abs=1e-24)
    assert auditing.within(difference) == close


def test_a_difference_the_text_puts_on_the_tolerance_is_within():
    # ebufn_8 at ss_100C_1v40: 1.2078 pF less 0.00921 pF less 1.198588 pF is 0.000002 pF exactly in decimal
    index = index_of([9.7095e-15], largest=1.2078e-12, capacitance=9.21e-15, max_capacitance=1.198588e-12)

    assert auditing.within(index.limit_difference(index.tables[0], 0.4995e-15))


@pytest.mark.parametrize("reverse", [False, True])
def test_the_base_is_the_remainder_most_tables_share_in_either_order(reverse):
    # three tables start 0.5 fF past capacitance and two 0.8 fF past it
    indices = [index_of([2.5e-15, 2.5e-15], cell="a"), index_of([2.8e-15, 2.8e-15, 2.5e-15], cell="b")]

    base, shared = auditing.kit_base(indices[::-1] if reverse else indices)

    assert base == pytest.approx(0.5e-15, abs=1e-24) and shared == 3


@pytest.mark.parametrize("reverse", [False, True])
def test_a_tie_between_remainders_goes_to_the_smaller_in_either_order(reverse):
    indices = [index_of([2.8e-15], cell="a"), index_of([2.5e-15], cell="b")]

    base, shared = auditing.kit_base(indices[::-1] if reverse else indices)

    assert base == pytest.approx(0.5e-15, abs=1e-24) and shared == 1


def test_the_base_is_the_median_of_the_sharing_remainders():
    index = index_of([2.4995e-15, 2.5e-15, 2.5003e-15, 2.7e-15])

    base, shared = auditing.kit_base([index])

    assert base == pytest.approx(0.5e-15, abs=1e-24) and shared == 3


def test_a_kit_without_tables_has_no_base():
    index = index_of([])

    assert auditing.kit_base([index]) == (None, 0)
    assert auditing.load_index_finding(index, None).measured == "no two-dimensional table"


@pytest.mark.parametrize("reverse", [False, True])
def test_the_greatest_difference_is_the_greatest_magnitude_in_either_order(reverse):
    values = [0.001e-15, None, -0.0015e-15, 0.0012e-15]

    assert auditing.greatest_magnitude(values[::-1] if reverse else values) == -0.0015e-15
    assert auditing.greatest_magnitude([None]) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_the_file_row_counts_attributes_and_cells_within_the_tolerance(reverse):
    # cell a: both tables within; cell b: one table 0.003 fF off max_capacitance and one matching no attribute
    a = index_of([2.5e-15, 2.5002e-15], largest=80e-15, max_capacitance=78.001e-15, cell="a")
    b = index_of([2.5e-15, 3.5e-15], largest=80e-15, max_capacitance=77.997e-15, cell="b")
    indices = [b, a] if reverse else [a, b]

    [row] = auditing.load_index_table(indices, 0.5e-15).splitlines()[2:]

    assert row == "| a.lib | tt_025C_1v80 | 4 | `capacitance` 3, none 1 | 0.5000 to 0.5002 | 1 of 2 cells | -0.0030 |"


def test_a_table_matching_no_attribute_is_a_finding_of_its_own(kit, tmp_path):
    # the combinational cell_rise table, the first of three, starts 0.1 fF later than the others
    text = INDEX_CASE.read_text()
    first = 'cell_rise ("del_1_2_3") {\n                    index_1("0.0100000000, 0.0230506000");\n                    index_2("0.0027599000,'
    assert text.count(first) == 3
    path = tmp_path / INDEX_CASE.name
    path.write_text(text.replace(first, first.replace("0.0027599000", "0.0028599000"), 1))
    index = sky130_index(kit, path)

    base, shared = auditing.kit_base([index])
    finding = auditing.load_index_finding(index, base)

    assert shared == 9
    assert finding.measured == "capacitance 2.2600 fF on 9, no attribute on 1 of 10 tables"
    [row] = auditing.load_index_table([index], base).splitlines()[2:]
    assert "| `capacitance` 9, none 1 | 0.4999 |" in row


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("max_capacitance : 0.0759990000;", "max_capacitance : 0.07599x;", r"load_index_sky130.lib:\d+: max_capacitance '0.07599x' is not a number"),
        (
            'index_2("0.0027599000, 0.0084242600, 0.0782586000");\n                    values("0.0929883000',
            'index_2("0.0027599000, 0.0782586000");\n                    values("0.0929883000',
            r"combinational cell_fall of Z related to A holds \(2, 3\) values for indices of 2 by 2",
        ),
        ('values("0.0929883000, 0.1294735000, 0.4865965000", \\', 'values("0.0929883000, 0.1294735000", \\', "cell sky130_fd_sc_hd__ebufn_1: a table does not read"),
        ('index_2("0.0027599000, 0.0084242600, 0.0782586000");\n                    values("0.0929883000',
         'index_2("0.0084242600, 0.0027599000, 0.0782586000");\n                    values("0.0929883000', "index_2 does not increase"),
        ('pin ("Z") {', 'pin ("Y") {', "cell sky130_fd_sc_hd__ebufn_1 has no pin Z"),
    ],
)
def test_a_garbled_kit_table_or_attribute_fails_naming_the_file(kit, tmp_path, old, new, message):
    path = edited(tmp_path, (old, new), case=INDEX_CASE)

    with pytest.raises(AuditError, match=message):
        sky130_index(kit, path)


def test_the_findings_table_counts_the_load_index_of_each_file(kit):
    from unfloat_audit.audit import ITEMS, findings_table

    index = sky130_index(kit)
    finding = auditing.load_index_finding(index, 0.4999e-15)

    [row] = findings_table({"plain": [finding], "extracted": [finding]}, [(INDEX_CASE.name, CORNER)]).splitlines()[2:]

    assert [cell.strip() for cell in row.split("|")[3:-1]][ITEMS.index("load_index")] == "1 / 1"


# points with and without results

def audit_arguments(tmp_path, *points):
    arguments = ["--build", str(tmp_path / "build"), "audit", "--corner", CORNER, "--variants", "plain", "--cells", "ebufn_1", "einvp_1"]
    arguments += ["--signoff-report", str(tmp_path / "report.json"), "--pictures", str(tmp_path / "pictures"), "--output", str(tmp_path / "reports")]
    return arguments + (["--points", *points] if points else [])


def results(tmp_path, corner, *cells):
    from unfloat_audit import characterise as characterisation

    for cell in cells:
        path = characterisation.result_path(tmp_path / "build", "plain", corner, f"sky130_fd_sc_hd__{cell}")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("{}\n")


def test_a_partial_result_set_at_a_point_stops_the_audit_before_any_deck(tmp_path, capsys):
    from unfloat_audit.cli import main

    results(tmp_path, CORNER, "ebufn_1", "einvp_1")
    results(tmp_path, "ss_100C_1v40", "einvp_1")

    assert main(audit_arguments(tmp_path, "ff_n40C_1v95", "ss_100C_1v40")) == 1

    error = capsys.readouterr().err
    assert "ss_100C_1v40 (plain): results for sky130_fd_sc_hd__einvp_1 but not for sky130_fd_sc_hd__ebufn_1" in error
    assert not (tmp_path / "build" / "cache").exists() and not (tmp_path / "reports").exists()


def test_the_audit_needs_results_at_its_own_corner(tmp_path, capsys):
    from unfloat_audit.cli import main

    assert main(audit_arguments(tmp_path)) == 1

    assert f"no plain results at {CORNER}; run characterise first" in capsys.readouterr().err


def test_the_load_index_section_gives_the_kit_convention_as_a_figure_that_gates_nothing(kit):
    from unfloat_audit.histograms import Convention

    index = sky130_index(kit)
    base, shared = auditing.kit_base([index])
    conventions = {"extracted": [Convention("enable", "delay", 40, 8, 0, 0.12, 0.081, -0.006)]}

    lines = auditing.load_index_section(([index], base, shared), conventions, CORNER)

    text = "\n".join(lines)
    assert "The kit's base load is 0.4999 fF, the remainder that the most tables share within 0.002 fF, here 10 of 10 tables" in text
    assert "| load_index_sky130.lib | tt_025C_1v80 | 10 | `capacitance` 10 | 0.4999 | 1 of 1 cells | +0.0004 |" in text
    assert "figure gates nothing. Signoff's `reference` check compares the tables with the kit's at the same index and stays the" in text
    assert "| extracted | enable | delay | 40 | 8 | 12.00 % | 8.10 % | -0.60 % |" in text
