import math

import pytest

from unfloat_audit.report import cell_report, disable_report

VDD = 1.8
CELL = "sky130_fd_sc_hd__ebufn_1"
COMMAND = "unfloat-audit report --corner tt_025C_1v80 --variant plain"
SLEWS = (10e-12, 1.5e-9)
LOADS = (2e-15, 20e-15, 40e-15)


def point(edge, i, j, resistances, v0, constant, spread, extra, intercept, converged=True):
    return {
        "edge": edge,
        "i": i,
        "j": j,
        "slew": SLEWS[i],
        "load": LOADS[j],
        "resistances": list(resistances),
        "v0": list(v0),
        "crossing": [40e-12, 50e-12, 70e-12],
        "tail": [1e-12, 2e-12, 4e-12],
        "constant": constant,
        "pair_constants": [constant, constant + spread],
        "spread": spread,
        "raw_intercept": intercept,
        "extra_capacitance": extra,
        "converged": converged,
        "reasons": [] if converged else ["pair constants spread over 1.00 ps"],
    }


def fall_points():
    return [
        point("fall", 0, 0, (840e3, 1680e3, 3360e3), (1.79, 1.785, 1.782), 30e-12, 0.4e-12, 0.1e-15, 28e-12),
        point("fall", 0, 1, (1.5e6, 3e6, 6e6), (1.77, 1.76, 1.755), 32.4e-12, 1.3e-12, 0.25e-15, 31e-12),
        point("fall", 1, 0, (2.91e6, 5.82e6, 11.64e6), (1.797, 1.796, 1.795), 45e-12, 2.2e-12, 0.3e-15, 40e-12),
        point("fall", 1, 1, (3e6, 6e6, 12e6), (1.799, 1.798, 1.791), 45e-12, 0.9e-12, 0.3e-15, 44e-12),
    ]


def rise_points():
    return [
        point("rise", 0, 0, (840e3, 1680e3, 3360e3), (0.01, 0.02, 0.03), 20e-12, 0.5e-12, -0.05e-15, 18e-12),
        point("rise", 0, 1, (1.5e6, 3e6, 6e6), (0.036, 0.02, 0.01), 21e-12, 0.8e-12, 0.05e-15, 19e-12, converged=False),
        point("rise", 1, 0, (2.91e6, 5.82e6, 11.64e6), (0.0, 0.001, 0.002), 50e-12, 1.7e-12, 0.2e-15, 47e-12),
        point("rise", 1, 1, (3e6, 6e6, 12e6), (0.004, 0.003, 0.0), 52.5e-12, 3.1e-12, 0.4e-15, 50e-12),
    ]


def record(points=None, converged=None):
    return {
        "cell": CELL,
        "corner": "tt_025C_1v80",
        "variant": "plain",
        "vdd": VDD,
        "disable": {
            "tables": {},
            "converged": converged if converged is not None else {"cell_rise": False, "cell_fall": True},
            "points": points if points is not None else fall_points() + rise_points(),
        },
    }


def section(text, edge):
    heading = {"rise": "cell_rise (0 to Z)", "fall": "cell_fall (1 to Z)"}[edge]
    lines = text.splitlines()
    start = lines.index(f"## {CELL} three_state_disable {heading}")
    end = next((k for k in range(start + 4, len(lines)) if not lines[k]), len(lines))
    return lines[start:end]


def verdict(text, edge):
    return section(text, edge)[2]


def table_rows(text, edge):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in section(text, edge)[6:]]


# heading

def test_report_names_corner_variant_and_command():
    text = disable_report([record()], COMMAND)

    lines = text.splitlines()
    assert lines[0] == "# Disable arcs at tt_025C_1v80, plain netlist"
    assert f"Written by `{COMMAND}` from the cached ngspice runs." in lines


# rows

def test_fall_rows_measure_v0_from_vdd():
    rows = table_rows(disable_report([record()], COMMAND), "fall")

    # v0 off rail: 0.045 V and 0.009 V of 1.8 V
    assert rows == [
        ["10.0", "840 to 6000", "2.50", "30.0 to 32.4", "1.3", "0.100 to 0.250", "29.5"],
        ["1500.0", "2910 to 12000", "0.50", "45.0", "2.2", "0.300", "42.0"],
    ]


def test_rise_rows_measure_v0_from_ground():
    rows = table_rows(disable_report([record()], COMMAND), "rise")

    # v0 off rail: 0.036 V and 0.004 V of 1.8 V
    assert rows == [
        ["10.0", "840 to 6000", "2.00", "20.0 to 21.0", "0.8", "-0.050 to 0.050", "18.5"],
        ["1500.0", "2910 to 12000", "0.22", "50.0 to 52.5", "3.1", "0.200 to 0.400", "48.5"],
    ]


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_v0_and_spread_in_either_order(worse_first):
    worse = point("fall", 0, 0, (840e3, 1680e3, 3360e3), (1.8, 1.764, 1.79), 30e-12, 4.6e-12, 0.1e-15, 28e-12)
    milder = point("fall", 0, 1, (1.5e6, 3e6, 6e6), (1.79, 1.785, 1.782), 30e-12, 0.7e-12, 0.1e-15, 30e-12)
    if not worse_first:
        worse["j"], milder["j"] = 1, 0
    points = [worse, milder] if worse_first else [milder, worse]

    [row] = table_rows(disable_report([record(points=points, converged={"cell_rise": False, "cell_fall": True})], COMMAND), "fall")

    assert row[2] == "2.00"
    assert row[4] == "4.6"
    assert row[6] == "29.0"


def test_intercept_takes_the_two_smallest_loads():
    points = [
        point("fall", 0, 2, (3e6, 6e6, 12e6), (1.79, 1.79, 1.79), 34e-12, 0.4e-12, 0.1e-15, 90e-12),
        point("fall", 0, 1, (1.5e6, 3e6, 6e6), (1.79, 1.79, 1.79), 32e-12, 0.4e-12, 0.1e-15, 31e-12),
        point("fall", 0, 0, (840e3, 1680e3, 3360e3), (1.79, 1.79, 1.79), 30e-12, 0.4e-12, 0.1e-15, 28e-12),
    ]

    [row] = table_rows(disable_report([record(points=points)], COMMAND), "fall")

    assert row[3] == "30.0 to 34.0"
    assert row[6] == "29.5"


# verdict

def test_verdict_and_counts_per_edge():
    text = disable_report([record(converged={"cell_rise": False, "cell_fall": False})], COMMAND)

    assert verdict(text, "fall") == "4 of 4 points converge; the arc is left out."
    assert verdict(text, "rise") == "3 of 4 points converge; the arc is left out."


def test_verdict_written_when_both_edges_converge():
    points = fall_points() + [p | {"converged": True} for p in rise_points()]

    text = disable_report([record(points=points, converged={"cell_rise": True, "cell_fall": True})], COMMAND)

    assert verdict(text, "fall") == "4 of 4 points converge; the arc is written."
    assert verdict(text, "rise") == "4 of 4 points converge; the arc is written."


def test_verdict_follows_the_writer_when_one_edge_misses():
    text = disable_report([record(converged={"cell_rise": False, "cell_fall": True})], COMMAND)

    assert verdict(text, "rise").endswith("the arc is left out.")
    assert verdict(text, "fall").endswith("the arc is left out.")


# missing or garbled records

def test_a_record_without_a_verdict_fails():
    with pytest.raises(KeyError):
        disable_report([record(converged={"cell_rise": False})], COMMAND)


def test_a_point_without_its_intercept_fails():
    points = fall_points() + rise_points()
    del points[1]["raw_intercept"]

    with pytest.raises(KeyError):
        disable_report([record(points=points)], COMMAND)


def test_a_single_load_does_not_halve_the_intercept():
    points = [point("fall", 0, 0, (840e3, 1680e3, 3360e3), (1.79, 1.79, 1.79), 30e-12, 0.4e-12, 0.1e-15, 28e-12)]

    with pytest.raises(ValueError, match="needs two loads"):
        disable_report([record(points=points)], COMMAND)


@pytest.mark.parametrize(
    "garbled_first",
    [
        True,
        False,
    ],
)
def test_a_garbled_v0_is_not_hidden(garbled_first):
    garbled = point("fall", 0, 0, (840e3, 1680e3, 3360e3), (math.nan, 1.79, 1.79), 30e-12, 0.4e-12, 0.1e-15, 28e-12, converged=False)
    fine = point("fall", 0, 1, (1.5e6, 3e6, 6e6), (1.79, 1.785, 1.782), 30e-12, 0.4e-12, 0.1e-15, 30e-12)
    points = [garbled, fine] if garbled_first else [fine, garbled]
    if not garbled_first:
        garbled["j"], fine["j"] = 1, 0

    with pytest.raises(ValueError, match="not a finite number"):
        disable_report([record(points=points, converged={"cell_rise": False, "cell_fall": False})], COMMAND)


# capacitance and off-grid report

def cell_record():
    made = record()
    made.update(
        index_1=[1e-11, 2e-11, 3e-11],
        index_2=[1e-15, 2e-15],
        rounds=2,
        capacitance={
            "data_rise": 1.25e-15,
            "data_fall": 1.5e-15,
            "enable_rise": 2.25e-15,
            "enable_fall": 2.5e-15,
            "output_data_low": 1.75e-15,
            "output_data_high": 1.625e-15,
            "output": 1.75e-15,
        },
        offgrid={
            "combinational": {
                "cell_rise": {"worst_share": 0.5, "worst_error": -2.5e-12, "worst_direct": 100e-12, "slew": 15e-12, "load": 1.5e-15}
            }
        },
    )
    return made


def test_cell_report_gives_each_capacitance_in_femtofarads():
    text = cell_report([cell_record()], COMMAND)

    row = next(line for line in text.splitlines() if line.startswith(f"| {CELL} | 1.250"))
    assert row == f"| {CELL} | 1.250 | 1.500 | 2.250 | 2.500 | 1.750 | 1.625 | 1.750 |"


def test_cell_report_gives_the_off_grid_worst_in_picoseconds():
    text = cell_report([cell_record()], COMMAND)

    row = next(line for line in text.splitlines() if "| combinational | cell_rise |" in line)
    assert row == f"| {CELL} | 3 x 2 | 2 | combinational | cell_rise | 0.50 | -2.50 | 100.0 | 15.0 | 1.500 |"


def test_cell_report_without_capacitance_fails():
    made = cell_record()
    del made["capacitance"]["enable_fall"]

    with pytest.raises(KeyError):
        cell_report([made], COMMAND)
