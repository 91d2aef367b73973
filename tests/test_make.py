import subprocess
from pathlib import Path

import pytest

from unfloat_audit.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]

# every cell of the kit description, in its order
ALL = [cell.name for cell in load_kit("sky130").cells]
SAMPLE = ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_1"]


def planned(*arguments):
    """Commands that make would run, without running them; the venv stamp is taken as made."""
    result = subprocess.run(
        ["make", "-n", "-o", ".venv/ready", "JOBS=2", *arguments], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    return result.stdout.replace("\\\n", " ").splitlines()


def cells_of(lines, command):
    """Cells of every run of a command; all runs must name the same cells."""
    found = []
    for line in lines:
        if f" {command} " in line and "unfloat_audit" in line:
            words = line.split()
            start = words.index("--cells") + 1
            end = next((k for k in range(start, len(words)) if words[k].startswith("--")), len(words))
            found.append(words[start:end])
    assert found and all(cells == found[0] for cells in found), found
    return found[0]


@pytest.mark.parametrize("command", ["capacitance", "characterise", "write", "report", "check-pending", "audit"])
def test_make_runs_the_six_cells_and_ci_the_sample(command):
    assert cells_of(planned(), command) == ALL
    assert cells_of(planned("ci"), command) == SAMPLE


def test_each_set_signs_its_own_library_with_its_own_configuration():
    main = planned()
    ci = planned("ci")

    assert "signoff run signoff/unfloat_sky130_cells.toml -D variant=plain" in main
    assert "signoff run signoff/unfloat_sky130.toml -D variant=plain" in ci
    assert any(line.startswith("mv build/lib/plain/tt_025C_1v80.lib.partial build/lib/plain/tt_025C_1v80.lib") for line in main)
    assert any(line.startswith("mv build/lib/plain/sample/tt_025C_1v80.lib.partial build/lib/plain/sample/tt_025C_1v80.lib") for line in ci)


def test_reports_of_the_sample_stay_out_of_the_committed_folder():
    [main] = [line for line in planned() if " report " in line and "unfloat_audit" in line]
    [ci] = [line for line in planned("ci") if " report " in line and "unfloat_audit" in line]

    assert "--output reports/disable_tt_025C_1v80.md" in main
    assert "--output build/reports/sample/disable_tt_025C_1v80.md" in ci


def test_ci_runs_no_benchmark_and_the_cache_check_last():
    lines = planned("ci")
    sign = next(k for k, line in enumerate(lines) if line.startswith("signoff run"))
    cached = next(k for k, line in enumerate(lines) if "--expect-cached" in line)

    assert sign < cached
    assert not [line for line in lines if " bench " in line]
    assert any(" bench " in line and "--jobs-list 1 2" in line for line in planned("bench"))


def test_an_unknown_set_fails():
    result = subprocess.run(["make", "-n", "SET=nokit"], cwd=ROOT, capture_output=True, text=True)

    assert result.returncode != 0
    assert "SET is all or sample, not nokit" in result.stderr


def test_the_audit_reads_the_signoff_run_of_its_own_set_after_it():
    for arguments, name, reports in (((), "unfloat_sky130_cells-plain", "reports"), (("ci",), "unfloat_sky130-plain", "build/reports/sample")):
        lines = planned(*arguments)
        sign = next(k for k, line in enumerate(lines) if line.startswith("signoff run"))
        audit = next(k for k, line in enumerate(lines) if " audit " in line and "unfloat_audit" in line)

        assert sign < audit
        assert f"--reference build/signoff/{name}/models/reference.tt_025C_1v80.csv" in lines[audit]
        assert f"--signoff-report build/signoff/{name}/report.json" in lines[audit]
        assert f"--output {reports} " in lines[audit]
