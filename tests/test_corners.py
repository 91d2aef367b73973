import threading
from pathlib import Path

import pytest

from unfloat_audit.characterise import CharacterisationError, check_corner, each_corner
from unfloat_audit.kit import KitError, load_kit
from unfloat_audit.liberty import LibertyError, discover_corners

CASES = Path(__file__).parent / "cases"
EBUFN_1 = "sky130_fd_sc_hd__ebufn_1"
EBUFN_2 = "sky130_fd_sc_hd__ebufn_2"
SLEWS = 'index_1("0.0100000000, 1.5000000000");'


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def two_cell_file(folder, name="sky130_fd_sc_hd__tt_025C_1v80.lib", second_slews=SLEWS, library="tt_025C_1v80", dropped=None):
    """The audit case's ebufn_1, and a copy of it named ebufn_2 whose slew index may differ."""
    text = (CASES / "audit_ebufn.lib").read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__ebufn_1")')
    end = text.rindex("}")
    first = text[start:end]
    second = first.replace(EBUFN_1, EBUFN_2).replace(SLEWS, second_slews)
    text = text[:start] + first + second + text[end:]
    text = text.replace("tt_025C_1v80", library)
    if dropped:
        lines = [line for line in text.splitlines(keepends=True) if not line.strip().startswith(dropped)]
        text = "".join(lines)
    path = folder / name
    path.write_text(text)
    return path


def corner_of(folder):
    [corner] = discover_corners(folder, "*.lib")
    return corner


def test_cells_on_one_slew_axis_pass(tmp_path, kit):
    two_cell_file(tmp_path)

    grids = check_corner(kit, corner_of(tmp_path), [kit.cell(EBUFN_1), kit.cell(EBUFN_2)])

    assert [list(grids[name][0]) for name in (EBUFN_1, EBUFN_2)] == [pytest.approx([1e-11, 1.5e-9], rel=1e-12)] * 2


@pytest.mark.parametrize("order", [(EBUFN_1, EBUFN_2), (EBUFN_2, EBUFN_1)])
def test_a_slew_index_that_differs_between_two_cells_fails_naming_the_file(tmp_path, kit, order):
    path = two_cell_file(tmp_path, second_slews='index_1("0.0100000000, 1.5100000000");')

    with pytest.raises(CharacterisationError, match=f"^{path}: the slew index of {order[1]} differs from that of {order[0]}$"):
        check_corner(kit, corner_of(tmp_path), [kit.cell(name) for name in order])


def test_an_index_that_differs_between_the_files_of_a_point_fails_naming_both(tmp_path, kit):
    first = two_cell_file(tmp_path)
    text = first.read_text()
    second = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib"
    second.write_text(text.replace('index_2("0.0005000000, 0.2000000000");', 'index_2("0.0005000000, 0.2500000000");', 1) + "/* noise */\n")

    with pytest.raises(CharacterisationError, match=f"^{second}: the index of {EBUFN_1} differs from that in {first}, which shares its point$"):
        check_corner(kit, corner_of(tmp_path), [kit.cell(EBUFN_1)])


@pytest.mark.parametrize("threshold", ["output_threshold_pct_rise", "slew_upper_threshold_pct_fall"])
def test_a_corner_whose_header_lacks_a_threshold_fails_naming_the_file(tmp_path, threshold):
    two_cell_file(tmp_path)
    path = two_cell_file(tmp_path, "sky130_fd_sc_hd__ss_n40C_1v28.lib", library="ss_n40C_1v28", dropped=threshold)

    with pytest.raises(LibertyError, match=f"^{path}: missing attribute {threshold}$"):
        discover_corners(tmp_path, "*.lib")


def test_a_corner_of_an_unknown_process_fails_naming_the_file(tmp_path, kit):
    path = two_cell_file(tmp_path, "sky130_fd_sc_hd__nokit_025C_1v80.lib", library="nokit_025C_1v80")

    with pytest.raises(KitError, match=f"^{path}: kit sky130: process 'nokit' has no model section$"):
        check_corner(kit, corner_of(tmp_path), [kit.cell(EBUFN_1)])


# corners in threads of their own

class StoppingPool:
    def __init__(self):
        self.stopped = []

    def stop(self, error):
        self.stopped.append(error)


def test_every_corner_runs_and_results_come_in_corner_order():
    corners = [type("Corner", (), {"name": name})() for name in ("ss_n40C_1v28", "ff_100C_1v65", "tt_100C_1v80")]
    seen = []
    lock = threading.Lock()

    def work(corner):
        with lock:
            seen.append(corner.name)
        return corner.name.upper()

    assert each_corner(StoppingPool(), corners, work) == ["SS_N40C_1V28", "FF_100C_1V65", "TT_100C_1V80"]
    assert sorted(seen) == ["ff_100C_1v65", "ss_n40C_1v28", "tt_100C_1v80"]


@pytest.mark.parametrize("failing", ["ss_n40C_1v28", "tt_100C_1v80"])
def test_the_first_failure_stops_the_pool_and_names_its_corner(failing, capsys):
    corners = [type("Corner", (), {"name": name})() for name in ("ss_n40C_1v28", "tt_100C_1v80")]
    pool = StoppingPool()

    def work(corner):
        if corner.name == failing:
            raise SystemExit("a bench disagrees with itself")
        return corner.name

    with pytest.raises(SystemExit, match=f"^{failing}: a bench disagrees with itself$"):
        each_corner(pool, corners, work)
    assert [str(error) for error in pool.stopped] == ["a bench disagrees with itself"]
