import subprocess
from pathlib import Path

import pytest

from unfloat_audit.kit import load_kit

ROOT = Path(__file__).resolve().parents[1]

# every cell of the kit description, in its order
ALL = [cell.name for cell in load_kit("sky130").cells]
SAMPLE = ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_1"]
EXTRACTED_SAMPLE = ["sky130_fd_sc_hd__ebufn_1"]


def planned(*arguments):
    """Commands that make would run, without running them; the venv stamp is taken as made."""
    result = subprocess.run(
        ["make", "-n", "-o", ".venv/ready", "JOBS=2", *arguments], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    return result.stdout.replace("\\\n", " ").splitlines()


def cells_of(lines, command, variant=None):
    """Cells of every run of a command, on one variant where given; all runs must name the same cells."""
    found = []
    for line in lines:
        if variant is not None and ("--variant extracted" in line) != (variant == "extracted"):
            continue
        if f" {command} " in line and "unfloat_audit" in line:
            words = line.split()
            start = words.index("--cells") + 1
            end = next((k for k in range(start, len(words)) if words[k].startswith("--")), len(words))
            found.append(words[start:end])
    assert found and all(cells == found[0] for cells in found), found
    return found[0]


@pytest.mark.parametrize("command", ["capacitance", "characterise", "write", "report", "check-pending"])
def test_make_runs_the_six_cells_and_ci_the_sample(command):
    for variant in ("plain", "extracted"):
        assert cells_of(planned(), command, variant) == ALL
    assert cells_of(planned("ci"), command, "plain") == SAMPLE
    assert cells_of(planned("ci"), command, "extracted") == EXTRACTED_SAMPLE


def test_the_audit_takes_the_extracted_sample_of_ebufn_1_alone():
    [main] = [line for line in planned() if " audit " in line and "unfloat_audit" in line]
    [ci] = [line for line in planned("ci") if " audit " in line and "unfloat_audit" in line]

    assert cells_of([main], "audit") == ALL
    assert "--variant-cells" not in main
    assert cells_of([ci], "audit") == SAMPLE
    assert " ".join(ci.split()).count("--variant-cells extracted=sky130_fd_sc_hd__ebufn_1 --signed") == 1


def test_each_set_signs_its_own_library_with_its_own_configuration():
    main = planned()
    ci = planned("ci")

    # the six-cell library is left out of signoff on both variants, the other corners are signed on the plain one, and
    # so is the CI sample
    assert [line.split(";")[0] for line in main if line.startswith("signoff run")] == ["signoff run signoff/unfloat_sky130_corners.toml -D variant=plain"]
    assert [line for line in main if line.startswith("echo \"signoff: no ")] == [
        f'echo "signoff: no {variant} corner of signoff/unfloat_sky130_cells.toml to sign; tt_025C_1v80 is left out of the {variant} library and listed in signoff/pending"'
        for variant in ("plain", "extracted")
    ]
    assert [line for line in ci if line.startswith("signoff run")] == ["signoff run signoff/unfloat_sky130.toml -D variant=plain"]
    assert any(line.startswith("mv build/lib/plain/tt_025C_1v80.lib.partial build/lib/plain/tt_025C_1v80.lib") for line in main)
    assert any(line.startswith("mv build/lib/plain/sample/tt_025C_1v80.lib.partial build/lib/plain/sample/tt_025C_1v80.lib") for line in ci)


def test_reports_of_the_sample_stay_out_of_the_committed_folder():
    main = [line for line in planned() if " report --corner tt_025C_1v80 " in line and "unfloat_audit" in line]
    ci = [line for line in planned("ci") if " report " in line and "unfloat_audit" in line]

    assert ["--output reports/disable_tt_025C_1v80.md" in line for line in main] == [True, False]
    assert ["--output reports/extracted/disable_tt_025C_1v80.md" in line for line in main] == [False, True]
    assert ["--output build/reports/sample/disable_tt_025C_1v80.md" in line for line in ci] == [True, False]
    assert ["--output build/reports/sample/extracted/disable_tt_025C_1v80.md" in line for line in ci] == [False, True]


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


def test_the_audit_reads_the_signoff_run_of_its_own_set_after_both_variants():
    lines = planned("ci")
    signs = [k for k, line in enumerate(lines) if line.startswith("signoff run signoff/unfloat_sky130.toml")]
    left_out = [k for k, line in enumerate(lines) if line.startswith("echo \"signoff: no extracted corner of signoff/unfloat_sky130.toml to sign")]
    audit = next(k for k, line in enumerate(lines) if " audit " in line and "unfloat_audit" in line)

    assert [lines[k].split()[-1] for k in signs] == ["variant=plain"]
    assert len(left_out) == 1 and signs[0] < left_out[0] < audit
    assert "--variants plain extracted " in lines[audit]
    assert "--signed plain --signoff-report 'build/signoff/unfloat_sky130-{variant}/report.json'" in lines[audit]
    assert "--output build/reports/sample " in lines[audit]


def test_the_main_audit_reads_no_signoff_run_while_the_six_cell_library_is_left_out():
    lines = planned()
    left_out = [k for k, line in enumerate(lines) if line.startswith("echo \"signoff: no ") and "unfloat_sky130_cells.toml" in line]
    audit = next(k for k, line in enumerate(lines) if " audit " in line and "unfloat_audit" in line)

    assert len(left_out) == 2 and max(left_out) < audit
    assert "--variants plain extracted " in lines[audit]
    assert "--signed  --signoff-report 'build/signoff/unfloat_sky130_cells-{variant}/report.json'" in lines[audit]
    assert "--output reports " in lines[audit]


def test_one_variant_alone_is_audited_alone():
    lines = planned("VARIANTS=plain")
    [audit] = [line for line in lines if " audit " in line and "unfloat_audit" in line]

    assert "--variants plain --cells" in audit and "--signed  " in audit
    assert not [line for line in lines if "--variant extracted" in line]

    [sample_audit] = [line for line in planned("ci", "VARIANTS=plain") if " audit " in line and "unfloat_audit" in line]
    assert "--variants plain --cells" in sample_audit and "--signed plain " in sample_audit


def test_each_variant_takes_its_own_netlists_libraries_and_reports():
    lines = planned()

    for variant, reports in (("plain", "reports"), ("extracted", "reports/extracted")):
        [characterise] = [line for line in lines if " characterise --corner tt_025C_1v80 " in line and f"--variant {variant} " in line]
        [report] = [line for line in lines if " report --corner tt_025C_1v80 " in line and f"--variant {variant} " in line]
        assert "--expect-cached" not in characterise
        assert f"--output {reports}/disable_tt_025C_1v80.md" in report
        assert any(line.startswith(f"mv build/lib/{variant}/tt_025C_1v80.lib.partial build/lib/{variant}/tt_025C_1v80.lib") for line in lines)


def test_ci_checks_the_cache_of_both_variants():
    cached = [line for line in planned("ci") if "--expect-cached" in line]

    assert [line.split("--variant ")[1].split()[0] for line in cached] == ["plain", "extracted"]


def test_no_sample_of_an_unsigned_variant_is_committed():
    result = subprocess.run(["make", "-n", "-o", ".venv/ready", "sample", "VARIANT=extracted"], cwd=ROOT, capture_output=True, text=True)

    assert result.returncode != 0
    assert "the extracted library has no signed corner" in result.stderr
    assert any(line.startswith("cp build/lib/plain/sample/tt_025C_1v80.lib lib/") for line in planned("sample"))


# the other corners

OTHER_CORNERS = [
    "ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95", "ss_100C_1v40", "ss_100C_1v60",
    "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76", "tt_100C_1v80",
]


def corner_lines(lines):
    [characterise] = [line for line in lines if " characterise " in line and "--corner tt_025C_1v80 " not in line]
    words = characterise.split()
    start = words.index("--corner") + 1
    corners = words[start : words.index("--variant")]
    return characterise, corners


def test_make_runs_the_other_fifteen_corners_in_one_characterisation_and_signs_them_once():
    lines = planned()
    characterise, corners = corner_lines(lines)
    sign = [k for k, line in enumerate(lines) if line.startswith("signoff run signoff/unfloat_sky130_corners.toml -D variant=plain;")]
    audit = next(k for k, line in enumerate(lines) if " audit " in line and "unfloat_audit" in line)

    assert corners == OTHER_CORNERS
    assert "--variant plain " in characterise and "--probes full" in characterise
    for corner in corners:
        [write] = [line for line in lines if f" write --corner {corner} " in line]
        [pending] = [line for line in lines if f" check-pending --corner {corner} " in line]
        assert f"--folder build/lib/plain/{corner}" in write and f"--folder build/lib/plain/{corner}" in pending
        assert f"make --no-print-directory merge-folder CELL_DIR=build/lib/plain/{corner}" in write
        assert any(f" report --corner {corner} " in line and f"--output reports/corners/disable_{corner}.md" in line for line in lines)
    assert len(sign) == 1 and sign[0] < audit


def test_a_list_of_corners_runs_those_alone():
    _, corners = corner_lines(planned("CORNERS=tt_100C_1v80 ff_100C_1v65"))

    assert corners == ["tt_100C_1v80", "ff_100C_1v65"]


def signoff_reports(lines):
    [summary] = [line for line in lines if " corners-report " in line]
    words = summary.split()
    start = words.index("--signoff-report") + 1
    return words[start : words.index("--failed")]


def test_the_corner_report_reads_the_six_cell_run_only_where_make_signs_it():
    assert signoff_reports(planned("corners")) == ["build/signoff/unfloat_sky130_corners-plain/report.json"]
    assert signoff_reports(planned("corners", "SIGNED_CELL_VARIANTS=plain")) == [
        "build/signoff/unfloat_sky130_cells-plain/report.json",
        "build/signoff/unfloat_sky130_corners-plain/report.json",
    ]


@pytest.mark.parametrize("arguments", [("ci",), ("CORNERS=none",)])
def test_ci_and_none_run_no_other_corner(arguments):
    lines = planned(*arguments)

    assert not [line for line in lines if " characterise " in line and "--corner tt_025C_1v80 " not in line]
    assert not [line for line in lines if "unfloat_sky130_corners" in line]


# a failing point under make corners

STUB = """#!/usr/bin/env python3
import sys
from pathlib import Path

words = sys.argv[1:]
words = words[next(k for k, word in enumerate(words) if not word.startswith("-") and words[k - 1] not in ("--build", "-j")):]
command = words[0]
with open("{log}", "a") as log:
    log.write(" ".join(words) + "\\n")
corner = words[words.index("--corner") + 1] if "--corner" in words else None
if command == "write" and corner == "{failing}":
    sys.exit("write failed at " + corner)
if command == "write":
    folder = Path(words[words.index("--folder") + 1])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.part").write_text("library (stub) {{\\n")
    (folder / "cell.cell").write_text("")
"""


def test_a_failing_point_does_not_stop_the_others_and_make_names_it(tmp_path):
    log = tmp_path / "calls.txt"
    stub = tmp_path / "stub"
    stub.write_text(STUB.format(build=tmp_path / "build", log=log, failing="ff_100C_1v65"))
    stub.chmod(0o755)

    result = subprocess.run(
        ["make", "-o", ".venv/ready", "corners", "CORNERS=ff_100C_1v65 ff_100C_1v95", f"BUILD={tmp_path / 'build'}", f"RUN={stub}", "SIGNOFF_RUN=true"],
        cwd=ROOT, capture_output=True, text=True,
    )
    calls = log.read_text().splitlines()

    assert result.returncode != 0
    assert "corners: these points failed: ff_100C_1v65" in result.stderr
    assert any(call.startswith("check-pending --corner ff_100C_1v95 ") for call in calls)
    assert not any(call.startswith("check-pending --corner ff_100C_1v65 ") for call in calls)
    [report] = [call for call in calls if call.startswith("corners-report ")]
    assert "--failed ff_100C_1v65 --run" in report
    assert (tmp_path / "build" / "lib" / "plain" / "ff_100C_1v95.lib").is_file()
