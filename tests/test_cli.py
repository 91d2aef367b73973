import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from unfloat_audit import cli
from unfloat_audit.cli import main
from unfloat_audit.disable import Limit, Opening, Point, Result, Solver, base_load, first_loads
from unfloat_audit.kit import load_kit
from unfloat_audit.offgrid import Miss, Probe
from unfloat_audit.synthetic import Driver, synthetic_setup, synthetic_slew


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--kit", "nokit", "corners"], "no kit description"),
        (["characterise", "--corner", "nocorner"], "no installed corner nocorner"),
        (["characterise", "--corner", "tt_025C_1v80", "--cells", "ebufn_9"], "no cell ebufn_9"),
        (["characterise", "--corner", "tt_025C_1v80", "--variant", "rc", "--cells", "ebufn_1"], "variant 'rc' is not built"),
        (["write", "--corner", "tt_100C_1v80", "--cells", "ebufn_1"], "run characterise first"),
    ],
)
def test_bad_input_fails_before_any_simulation(arguments, message, tmp_path, capsys):
    assert main(["--build", str(tmp_path), *arguments]) == 1

    assert message in capsys.readouterr().err
    assert not (tmp_path / "cache").exists()


def test_worker_count_must_be_positive(tmp_path):
    with pytest.raises(SystemExit, match="positive count"):
        main(["--build", str(tmp_path), "-j", "0", "corners"])


def test_check_pending_without_write_fails(tmp_path):
    with pytest.raises(SystemExit, match="run write first"):
        main(["--build", str(tmp_path), "check-pending", "--corner", "tt_025C_1v80"])


def check_pending(tmp_path, omitted, pending, *options):
    folder = tmp_path / "lib" / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "omitted.txt").write_text(omitted)
    rows = tmp_path / "pending"
    rows.write_text(pending)
    return main(["--build", str(tmp_path), "check-pending", "--corner", "tt_025C_1v80", "--pending", str(rows), *options])


EBUFN_ROW = "disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain worst leave-out move 9 ps\n"
EINVP_ROW = "disable:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/plain worst leave-out move 9 ps\n"
UNBUILT_ROW = "unbuilt:audit:attributes not built\n"


def test_check_pending_finds_an_unlisted_arc(tmp_path, capsys):
    with pytest.raises(SystemExit, match="does not match"):
        check_pending(tmp_path, EBUFN_ROW, UNBUILT_ROW, "--check")

    assert "left out, not pending: disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain" in capsys.readouterr().out
    assert (tmp_path / "pending").read_text() == UNBUILT_ROW


def test_check_pending_finds_a_stale_row(tmp_path, capsys):
    with pytest.raises(SystemExit, match="does not match"):
        check_pending(tmp_path, "", EINVP_ROW, "--check")

    assert "written, still pending: disable:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/plain" in capsys.readouterr().out


def test_check_pending_finds_a_reworded_reason(tmp_path):
    with pytest.raises(SystemExit, match="reason differs"):
        check_pending(tmp_path, EBUFN_ROW, EBUFN_ROW.replace("9 ps", "8 ps"), "--check")


def test_check_pending_passes_when_lists_agree(tmp_path, capsys):
    assert check_pending(tmp_path, EBUFN_ROW, EBUFN_ROW + UNBUILT_ROW, "--check") == 0

    assert "1 left-out arc(s)" in capsys.readouterr().out


def test_check_pending_writes_the_rows_of_the_run(tmp_path, capsys):
    assert check_pending(tmp_path, EBUFN_ROW, UNBUILT_ROW + EINVP_ROW) == 0

    assert (tmp_path / "pending").read_text() == UNBUILT_ROW + EBUFN_ROW
    out = capsys.readouterr().out
    assert "row added: disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain" in out
    assert "row removed: disable:sky130_fd_sc_hd__einvp_1/tt_025C_1v80/plain" in out


def test_check_pending_fails_on_a_garbled_list(tmp_path, capsys):
    garbled = "disable:sky130_fd_sc_hd__ebufn_1/tt_025C_1v80/plain\n"

    assert check_pending(tmp_path, EBUFN_ROW, garbled) != 0

    assert "has no reason" in capsys.readouterr().err
    assert (tmp_path / "pending").read_text() == garbled


# synthetic driver gate

SYNTHETIC_CORNER = SimpleNamespace(name="tt_025C_1v80")
LINEAR = Driver("linear", 1 / 8.4e3, 2e-15, (0.0, 50e-12))
LINEAR_SLEWS = [synthetic_slew(15e-12), synthetic_slew(2.5e-9)]
LINEAR_LOADS = (60e-15,)
KINDS = ("instant", "linear", "stack", "late")


def synthetic_result(driver, slews, loads, scope, share, solver_misses=None, opening_misses=None, held_misses=None):
    """A disable result of two edges over the given slews; off-grid comparisons only where the gate asks for them."""
    setup = synthetic_setup(driver, slews, loads)
    limits = {}
    for edge in ("rise", "fall"):
        for slew in slews:
            release = driver.delay(edge)
            points = [Point(edge, float(slew), load, np.ones(11), np.zeros(11), np.ones(11), np.zeros(11)) for load in first_loads(setup)]
            limit = Limit(edge, float(slew), base_load(setup), points, c_inf=release, leave_out=(release + 0.1e-12, release - 0.2e-12), last_move=0.3e-12)
            limit.converged = True
            limits[(edge, float(slew))] = limit
    solvers = {edge: Solver(1e-6, 200) for edge in ("rise", "fall")}
    offgrid = None
    if scope is not None:
        # no direct value, so the bound is 2 ps and the share is the error over 2 ps
        probe = Probe("slew", 0, 0, float(np.mean(slews)), math.nan)
        comparisons = [
            Miss("disable", "cell_rise", probe, 2e-12 * share, 0.0),
            Miss("disable", "cell_fall", probe, 0.2e-12, 0.0),
        ]
        offgrid = {"scope": scope, "comparisons": comparisons}
    openings = {(edge, float(slew)): Opening("gate", driver.delay(edge), driver.delay(edge)) for edge in ("rise", "fall") for slew in slews}
    checks = [{"edge": edge, "delay": 500e-12, "move": 0.05e-12} for edge in ("rise", "fall")]
    held = [{"edge": "rise", "slew": float(slews[0]), "t_held": driver.delay("rise") + 0.4e-12, "c_inf": driver.delay("rise")}]
    return Result(
        limits=limits,
        solvers=solvers,
        offgrid=offgrid,
        solver_misses=solver_misses or {},
        openings=openings,
        opening_checks=checks,
        opening_misses=opening_misses or {},
        held=held,
        held_misses=held_misses or {},
    )


def fake_synthetic(monkeypatch, errors=None, share=0.1, solver_misses=None, opening_misses=None, held_misses=None):
    """errors maps a driver kind to its release errors, in the order the limits are listed; the rest are 0.2 ps."""
    errors = errors or {}
    calls = []

    def run_synthetic(pool, driver, slews, loads, scope):
        calls.append((driver.kind, scope))
        setup = synthetic_setup(driver, slews, loads)
        chosen = {key: (misses or {}).get(driver.kind) for key, misses in (("solver", solver_misses), ("opening", opening_misses), ("held", held_misses))}
        found = synthetic_result(driver, slews, loads, scope, share, chosen["solver"], chosen["opening"], chosen["held"])
        return setup, None, found

    def release_errors(driver, setup, result):
        keys = list(result.limits)
        chosen = list(errors.get(driver.kind, ()))
        chosen += [0.2e-12] * (len(keys) - len(chosen))
        return dict(zip(keys, chosen))

    def linear_case(kit, corner):
        assert (kit, corner) == ("kit", SYNTHETIC_CORNER)
        return LINEAR, LINEAR_SLEWS, LINEAR_LOADS

    monkeypatch.setattr(cli, "run_synthetic", run_synthetic)
    monkeypatch.setattr(cli, "release_errors", release_errors)
    monkeypatch.setattr(cli, "linear_case", linear_case)
    return calls


def gate(report=None):
    cli.synthetic_check(None, "kit", SYNTHETIC_CORNER, report)


def test_synthetic_gate_runs_every_driver_and_checks_off_grid_on_the_instant_one(monkeypatch, tmp_path, capsys):
    calls = fake_synthetic(monkeypatch)

    gate(tmp_path / "reports" / "synthetic.txt")

    assert calls == [("instant", "full"), ("linear", None), ("stack", None), ("late", None)]
    text = (tmp_path / "reports" / "synthetic.txt").read_text()
    assert text == capsys.readouterr().out
    assert text.count("worst error 0.200 ps over 4 limits") == 4
    assert text.count("opening check, rise: tails opened 500 ps later move the constants by 0.050 ps") == 4
    assert text.count("off-grid disable slews: worst share of the bound 0.100") == 1
    assert "ramps 15.0 ps and 2.50 ns, L and 1.80 V of tt_025C_1v80" in text
    assert "linear release, 0 ps (0 to Z) and 50 ps (1 to Z), L 60.0 fF:" in text
    assert "instant release, 30 ps (0 to Z) and 45 ps (1 to Z), L 20.0 fF:" in text
    assert text.count("loads to 16L") == 16
    assert "leave-out 0.200 ps  last doubling 0.300 ps" in text
    assert "held runs, rise ramp      16.7 ps: t_held    30.400 ps against the limit    30.000 ps" in text


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("worse_first", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_synthetic_gate_passes_an_error_of_exactly_one_picosecond(monkeypatch, capsys, kind, worse_first, sign):
    chosen = [sign * 1e-12, 0.3e-12] if worse_first else [0.3e-12, sign * 1e-12]
    fake_synthetic(monkeypatch, errors={kind: chosen})

    gate()

    assert "worst error 1.000 ps over 4 limits" in capsys.readouterr().out


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("worse_first", [True, False])
@pytest.mark.parametrize("sign", [1, -1])
def test_synthetic_gate_fails_an_error_of_1_001_picoseconds(monkeypatch, kind, worse_first, sign):
    chosen = [sign * 1.001e-12, 0.3e-12] if worse_first else [0.3e-12, sign * 1.001e-12]
    fake_synthetic(monkeypatch, errors={kind: chosen})

    with pytest.raises(SystemExit, match=f"^the disable method misses the {kind} synthetic driver by 1.001 ps; no disable arc is written$"):
        gate()


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("nan_first", [True, False])
def test_synthetic_gate_fails_a_limit_that_does_not_converge(monkeypatch, kind, nan_first):
    chosen = [math.nan, 0.3e-12] if nan_first else [0.3e-12, math.nan]
    fake_synthetic(monkeypatch, errors={kind: chosen})

    with pytest.raises(SystemExit, match=f"misses the {kind} synthetic driver by inf ps"):
        gate()


def test_synthetic_gate_names_every_driver_that_misses(monkeypatch):
    fake_synthetic(monkeypatch, errors={"instant": [2e-12], "stack": [-3e-12]}, share=1.5)

    with pytest.raises(SystemExit) as raised:
        gate()

    assert str(raised.value) == (
        "the instant driver's disable tables miss their own off-grid runs by a factor of 1.50; "
        "the disable method misses the instant synthetic driver by 2.000 ps; "
        "the disable method misses the stack synthetic driver by 3.000 ps; no disable arc is written"
    )


@pytest.mark.parametrize("share, passed", [(1.0, True), (1.001, False)])
def test_synthetic_gate_holds_the_off_grid_bound(monkeypatch, capsys, share, passed):
    fake_synthetic(monkeypatch, share=share)

    if passed:
        gate()
        assert "worst share of the bound 1.000" in capsys.readouterr().out
    else:
        with pytest.raises(SystemExit, match="the instant driver's disable tables miss their own off-grid runs by a factor of 1.00"):
            gate()


def test_synthetic_gate_fails_a_solver_miss(monkeypatch, capsys):
    miss = "disable_solver_rise_1e-08.linear.synthetic.synthetic: no solver setting down to reltol 1e-08 holds the rise disable constants"
    fake_synthetic(monkeypatch, solver_misses={"linear": {"rise": miss}})

    with pytest.raises(SystemExit, match="the linear synthetic driver's rise edge misses the solver check; no disable arc is written"):
        gate()
    assert f"  solver check missed: {miss}" in capsys.readouterr().out


def test_synthetic_gate_fails_an_opening_miss(monkeypatch):
    miss = "disable_opening_fall.late.synthetic.synthetic: opening the tails 500 ps later moves the fall disable constants by 0.30 ps"
    fake_synthetic(monkeypatch, opening_misses={"late": {"fall": miss}})

    with pytest.raises(SystemExit, match="the late synthetic driver's fall edge misses the opening check; no disable arc is written"):
        gate()


def test_synthetic_gate_fails_a_held_run_miss(monkeypatch, capsys):
    miss = "held runs at slew 10.0 ps give t_held 31.60 ps against the limit over the load 30.00 ps, 1.60 ps apart, over 1.00 ps"
    fake_synthetic(monkeypatch, held_misses={"stack": {"rise": miss}})

    with pytest.raises(SystemExit, match="^the stack synthetic driver's rise edge misses the held-run check; no disable arc is written$"):
        gate()
    assert f"  held-run check missed: {miss}" in capsys.readouterr().out


def test_the_late_driver_releases_after_a_tail_opened_50ps_after_the_ramp():
    driver, slews, _ = cli.LATE

    # the late driver's delays count from the end of the ramp
    assert min(driver.delays) > 50e-12
    assert driver.delay("rise") != driver.delay("fall")
    assert list(slews) == [10e-12, 1.5e-9]


def test_synthetic_command_needs_a_corner(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        main(["--build", str(tmp_path), "synthetic"])

    assert raised.value.code == 2
    assert "the following arguments are required: --corner" in capsys.readouterr().err


def test_synthetic_command_runs_the_gate_at_its_corner(monkeypatch, tmp_path):
    seen = []
    monkeypatch.setattr(cli, "synthetic_check", lambda pool, kit, corner, report: seen.append((corner.name, report)))

    assert main(["--build", str(tmp_path), "synthetic", "--corner", "tt_025C_1v80", "--report", "out.txt"]) == 0

    assert seen == [("tt_025C_1v80", "out.txt")]


# characterise options

def fake_characterise(monkeypatch, simulated=0):
    seen = []
    monkeypatch.setattr(cli, "calibrate", lambda *arguments: None)
    monkeypatch.setattr(cli, "synthetic_failures", lambda pool, kit, corner: [])
    monkeypatch.setattr(cli, "capacitance_check", lambda pool, kit, corner, cells, variant, build: [])

    def characterise(kit, corner, cells, variant, build, pool, probes):
        seen.append(probes)
        pool.simulated = simulated
        return []

    monkeypatch.setattr(cli.characterisation, "characterise", characterise)
    return seen


CHARACTERISE = ["characterise", "--corner", "tt_025C_1v80", "--cells", "ebufn_1"]


@pytest.mark.parametrize("given, probes", [([], "full"), (["--probes", "full"], "full"), (["--probes", "ci"], "ci")])
def test_characterise_passes_the_probe_scope_on(monkeypatch, tmp_path, given, probes):
    seen = fake_characterise(monkeypatch)

    assert main(["--build", str(tmp_path), *CHARACTERISE, *given]) == 0

    assert seen == [probes]


def test_characterise_prints_the_cost_of_its_checks_apart_from_its_cells(monkeypatch, tmp_path, capsys):
    fake_characterise(monkeypatch)

    def spend(pool, transients, decks, cpu, bench=None):
        pool.transients += transients
        pool.simulated += decks
        pool.cpu_seconds += cpu
        if bench:
            pool.by_bench[bench] = [transients, cpu]

    monkeypatch.setattr(cli, "synthetic_failures", lambda pool, kit, corner: spend(pool, 10, 2, 3.0) or [])
    monkeypatch.setattr(
        cli.characterisation, "characterise", lambda kit, corner, cells, variant, build, pool, probes: spend(pool, 100, 5, 40.0, "ebufn_1.tt_025C_1v80.plain") or []
    )

    assert main(["--build", str(tmp_path), "-j", "2", *CHARACTERISE]) == 0

    out = capsys.readouterr().out
    assert "cost of calibration, synthetic drivers and capacitance: 10 transients in 2 simulated deck(s)" in out
    assert "s wall, 3 s ngspice CPU, 2 job(s)" in out
    assert "cost of 1 cell(s) at tt_025C_1v80: 100 transients in 5 simulated deck(s)" in out
    assert "s wall, 40 s ngspice CPU, 2 job(s)" in out
    assert "cost of sky130_fd_sc_hd__ebufn_1 at tt_025C_1v80: 100 transients, 40 s ngspice CPU" in out


@pytest.mark.parametrize("scope", ["none", "CI", "Full", ""])
def test_characterise_rejects_any_other_probe_scope(monkeypatch, tmp_path, capsys, scope):
    seen = fake_characterise(monkeypatch)

    with pytest.raises(SystemExit) as raised:
        main(["--build", str(tmp_path), *CHARACTERISE, "--probes", scope])

    assert raised.value.code == 2
    assert "argument --probes: invalid choice" in capsys.readouterr().err
    assert seen == []


# cache gate

@pytest.mark.parametrize("simulated, passed", [(0, True), (1, False)])
def test_expect_cached_fails_when_a_deck_is_simulated(monkeypatch, tmp_path, simulated, passed):
    fake_characterise(monkeypatch, simulated)
    arguments = ["--build", str(tmp_path), *CHARACTERISE, "--expect-cached"]

    if passed:
        assert main(arguments) == 0
    else:
        with pytest.raises(SystemExit, match="simulated again"):
            main(arguments)


# capacitance check

def capacitance_values(output_high=1.6e-15):
    """Charge and admittance values that agree on every pin; output_high sets the charge of Z with the data input high."""
    from test_admittance import hand_values as admittance_values
    from test_capacitance import hand_values as charge_values

    return charge_values(curve_low=1.3e-15, curve_high=output_high), admittance_values()


def fake_capacitance(monkeypatch, output_high=1.6e-15):
    made = synthetic_setup(Driver("instant", 1 / 8.4e3, 2e-15, (30e-12, 45e-12)), (10e-12, 1.5e-9), (2e-15, 20e-15))
    monkeypatch.setattr(cli.characterisation, "prepare", lambda kit, corner, cell, variant, build: (made, None))
    charge, admittance = capacitance_values(output_high)
    charge.update({"dataq_rise": -1.1e-15 * 1.8, "dataq_fall": 1.1e-15 * 1.8, "enableq_rise": -2.2e-15 * 1.8, "enableq_fall": 2.2e-15 * 1.8})

    class Pool:
        def run(self, decks):
            names = [deck.name for deck in decks]
            assert names == ["capacitance.instant.synthetic.synthetic", "admittance.instant.synthetic.synthetic"]
            return [charge, admittance]

    return Pool(), made


def test_capacitance_check_writes_the_report_and_its_rows(monkeypatch, tmp_path, capsys):
    pool, made = fake_capacitance(monkeypatch)
    report = tmp_path / "reports" / "capacitance_tt_025C_1v80.md"

    cli.capacitance_check(pool, "kit", SimpleNamespace(name="tt_025C_1v80"), [made.cell], "plain", str(tmp_path), report)

    text = report.read_text()
    assert text == capsys.readouterr().out
    assert "The bounds per pin class are data input 0.05 fF, enable input 0.30 fF, three-state output 0.15 fF." in text
    rows = report.with_suffix(".csv").read_text().splitlines()
    assert len(rows) == 7 and all(row.endswith(",yes") for row in rows[1:])


@pytest.mark.parametrize("output_high, passed", [(1.6e-15 + 0.149e-15, True), (1.6e-15 + 0.151e-15, False), (3.2e-15, False)])
def test_capacitance_check_returns_a_z_value_past_its_bound(monkeypatch, tmp_path, output_high, passed):
    pool, made = fake_capacitance(monkeypatch, output_high)

    missed = cli.capacitance_check(pool, "kit", SimpleNamespace(name="tt_025C_1v80"), [made.cell], "plain", str(tmp_path))

    if passed:
        assert missed == []
    else:
        [row] = missed
        assert re.fullmatch(
            r".* Z \(A high\) misses the three-state output bound: charge .* fF, admittance 1\.6000 fF, bound 0\.15 fF", cli.capacitance_miss(row)
        )


def test_capacitance_command_stops_on_a_miss(monkeypatch, tmp_path):
    pool, made = fake_capacitance(monkeypatch, 3.2e-15)
    monkeypatch.setattr(cli, "Pool", lambda build, jobs, init: pool)
    monkeypatch.setattr(cli, "selected_cells", lambda kit, names: [made.cell])

    with pytest.raises(SystemExit, match=r"Z \(A high\) misses the three-state output bound"):
        main(["--build", str(tmp_path), "capacitance", "--corner", "tt_025C_1v80"])


@pytest.mark.parametrize(
    "signed, report, message",
    [
        (["plain", "extracted"], "build/signoff/plain/report.json", r"build/signoff/plain/report.json has no \{variant\}"),
        (["rc"], "build/signoff/{variant}/report.json", "signed variant\\(s\\) rc are not among the audited plain, extracted"),
    ],
)
def test_the_audit_refuses_signed_variants_it_cannot_tell_apart(tmp_path, signed, report, message):
    arguments = ["--build", str(tmp_path), "audit", "--corner", "tt_025C_1v80", "--variants", "plain", "extracted", "--cells", "ebufn_1"]
    arguments += ["--signed", *signed, "--signoff-report", report]
    arguments += ["--pictures", str(tmp_path / "pictures"), "--output", str(tmp_path / "reports")]

    with pytest.raises(SystemExit, match=message):
        main(arguments)


# several corners in one characterisation

def test_each_corner_keeps_its_own_synthetic_and_capacitance_misses(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli, "calibrate", lambda *arguments: None)
    monkeypatch.setattr(cli, "synthetic_failures", lambda pool, kit, corner: ["the linear synthetic driver's rise edge misses the solver check"] if corner.name == "ss_100C_1v40" else [])
    miss = SimpleNamespace(cell="sky130_fd_sc_hd__einvp_1", pin="A", state="rise", pin_class="data input", charge=2.0e-15, admittance=2.1e-15, bound=0.05e-15)
    monkeypatch.setattr(cli, "capacitance_check", lambda pool, kit, corner, cells, variant, build: [miss] if corner.name == "tt_100C_1v80" else [])

    def characterise(kit, corner, cells, variant, build, pool, probes):
        return [{"cell": cell.name, "corner": corner.name, "variant": variant, "disable": {"synthetic_misses": []}, "capacitance_misses": []} for cell in cells]

    monkeypatch.setattr(cli.characterisation, "characterise", characterise)
    arguments = ["--build", str(tmp_path), "characterise", "--corner", "ss_100C_1v40", "tt_100C_1v80", "--cells", "ebufn_1", "einvp_1"]

    assert main(arguments) == 0

    saved = {(corner, cell): cli.characterisation.load(tmp_path, "plain", corner, f"sky130_fd_sc_hd__{cell}") for corner in ("ss_100C_1v40", "tt_100C_1v80") for cell in ("ebufn_1", "einvp_1")}
    assert [saved[("ss_100C_1v40", cell)]["disable"]["synthetic_misses"] for cell in ("ebufn_1", "einvp_1")] == [["the linear synthetic driver's rise edge misses the solver check"]] * 2
    assert [saved[("tt_100C_1v80", cell)]["disable"]["synthetic_misses"] for cell in ("ebufn_1", "einvp_1")] == [[], []]
    assert saved[("tt_100C_1v80", "einvp_1")]["capacitance_misses"] == [
        "sky130_fd_sc_hd__einvp_1 A (rise) misses the data input bound: charge 2.0000 fF, admittance 2.1000 fF, bound 0.05 fF"
    ]
    assert [saved[key]["capacitance_misses"] for key in (("tt_100C_1v80", "ebufn_1"), ("ss_100C_1v40", "einvp_1"))] == [[], []]
    out = capsys.readouterr().out
    assert "cost of 2 cell(s) at 2 corners:" in out
    assert "tt_100C_1v80: sky130_fd_sc_hd__einvp_1 A (rise) misses the data input bound" in out


def test_variant_cells_narrow_one_variant_and_leave_the_others_whole():
    kit = load_kit("sky130")
    both = [kit.cell("sky130_fd_sc_hd__ebufn_1"), kit.cell("sky130_fd_sc_hd__einvp_1")]

    chosen = cli.variant_cells(kit, ["plain", "extracted"], both, ["extracted=sky130_fd_sc_hd__ebufn_1"])

    assert [cell.name for cell in chosen["plain"]] == ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_1"]
    assert [cell.name for cell in chosen["extracted"]] == ["sky130_fd_sc_hd__ebufn_1"]


@pytest.mark.parametrize(
    "pair, message",
    [
        ("rc=sky130_fd_sc_hd__ebufn_1", "audited variant"),
        ("extracted=", "audited variant"),
        ("extracted", "audited variant"),
        ("extracted=sky130_fd_sc_hd__ebufn_2", "not among the audited cells"),
    ],
)
def test_variant_cells_refuse_a_variant_or_cell_not_audited(pair, message):
    kit = load_kit("sky130")
    both = [kit.cell("sky130_fd_sc_hd__ebufn_1"), kit.cell("sky130_fd_sc_hd__einvp_1")]

    with pytest.raises(SystemExit, match=message):
        cli.variant_cells(kit, ["plain", "extracted"], both, [pair])
