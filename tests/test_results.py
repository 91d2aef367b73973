import pytest

from unfloat_audit.results import SimulationError, parse_output, require

OUTPUT = """
Note: No compatibility mode selected!


Circuit: unfloat-audit calibration, the two ideal rc circuits of lab 03 part 1

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
in                                           0
vin#branch                                   0

 Reference value :  2.55945e-08
No. of Data Rows : 160014
input_mid           =  1.005000e-09
divider_final       =  1.200000e+00
rc_cross_time       =  1.100505e-08 targ=  1.200505e-08 trig=  1.000000e-09
Note: Simulation executed from .control section
"""


def test_values_parse():
    values = parse_output(OUTPUT, "calibration")

    assert values == {"input_mid": 1.005e-09, "divider_final": 1.2, "rc_cross_time": 1.100505e-08}


@pytest.mark.parametrize(
    "line",
    [
        "Error: measure  out_final  when(WHEN) : out of interval",
        " meas tran out_final when v(out)=5 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-25: trouble with node out",
        "error on line 5 or its substitute:",
    ],
    ids=["Error", "failed", "timestep too small", "lower case error"],
)
def test_a_failure_line_fails_naming_the_deck(line):
    with pytest.raises(SimulationError, match=r"^arcs1\.ebufn_1\.tt_025C_1v80\.plain: ngspice reported 1 failure") as raised:
        parse_output(OUTPUT + line + "\n", "arcs1.ebufn_1.tt_025C_1v80.plain")

    assert line.strip() in str(raised.value)


def test_a_garbled_value_is_not_taken_as_a_number():
    values = parse_output(OUTPUT + "x = abc\ny = 1.5e-9s\n", "calibration")

    assert "x" not in values
    assert "y" not in values
    with pytest.raises(SimulationError, match="x"):
        require(values, ["input_mid", "x"], "calibration")


def test_a_nan_value_fails_naming_the_deck():
    with pytest.raises(SimulationError, match="calibration: ngspice printed x = nan"):
        parse_output(OUTPUT + "x = nan\n", "calibration")


def test_require_returns_the_named_values():
    values = parse_output(OUTPUT, "calibration")

    assert require(values, ["rc_cross_time", "input_mid"], "calibration") == {
        "rc_cross_time": 1.100505e-08,
        "input_mid": 1.005e-09,
    }


def test_require_fails_naming_the_missing_measurement_and_the_deck():
    values = parse_output(OUTPUT, "calibration")

    with pytest.raises(SimulationError, match=r"^calibration: 1 measurement\(s\) missing .*: divider_cross_time$"):
        require(values, ["input_mid", "divider_cross_time", "divider_final"], "calibration")


def test_require_on_empty_output_fails():
    with pytest.raises(SimulationError, match="input_mid"):
        require(parse_output("", "calibration"), ["input_mid"], "calibration")


# operating-point fallbacks

FALLBACKS = [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: source stepping failed",
]


@pytest.mark.parametrize("line", FALLBACKS, ids=["dynamic gmin", "true gmin", "source"])
def test_an_operating_point_fallback_alone_passes(line):
    values = parse_output(OUTPUT + line + "\n", "disable.ebufn_1.tt_025C_1v80.plain")

    assert values == {"input_mid": 1.005e-09, "divider_final": 1.2, "rc_cross_time": 1.100505e-08}


def test_all_three_fallbacks_together_pass():
    text = OUTPUT + "".join(f"  {line}  \n" for line in FALLBACKS)

    assert parse_output(text, "disable")["divider_final"] == 1.2


def test_a_fallback_followed_by_an_aborted_analysis_fails():
    text = OUTPUT + "Warning: Dynamic gmin stepping failed\nop simulation(s) aborted\n"

    with pytest.raises(SimulationError, match=r"^disable: ngspice reported 1 failure\(s\): op simulation\(s\) aborted$"):
        parse_output(text, "disable")


@pytest.mark.parametrize(
    "line",
    [
        "Warning: Dynamic gmin stepping failed, and so did the transient",
        "Warning: True gmin stepping failed; op aborted",
        "Warning: source stepping failed.",
        "Error: Warning: source stepping failed",
    ],
    ids=["more after dynamic gmin", "more after true gmin", "trailing full stop", "text before"],
)
def test_a_line_that_merely_contains_a_fallback_fails(line):
    with pytest.raises(SimulationError, match="ngspice reported 1 failure") as raised:
        parse_output(OUTPUT + line + "\n", "disable")

    assert line in str(raised.value)
