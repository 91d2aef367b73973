import dataclasses
import os
from pathlib import Path

import pytest

from unfloat_audit.kit import KitError, kits_folder, load_kit

KIT_FILE = Path(__file__).resolve().parents[1] / "kits" / "sky130.toml"


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130")


def broken_kit(tmp_path, monkeypatch, old, new):
    text = KIT_FILE.read_text()
    assert old in text
    (tmp_path / "sky130.toml").write_text(text.replace(old, new))
    monkeypatch.setenv("UNFLOAT_KITS", str(tmp_path))
    return tmp_path / "sky130.toml"


def test_kits_folder_defaults_to_the_project_kits(monkeypatch):
    monkeypatch.delenv("UNFLOAT_KITS", raising=False)

    assert kits_folder() == KIT_FILE.parent


def test_sky130_has_six_cells(kit):
    assert kit.name == "sky130"
    assert kit.library == "sky130_fd_sc_hd"
    assert [cell.name for cell in kit.cells] == [
        "sky130_fd_sc_hd__ebufn_1",
        "sky130_fd_sc_hd__ebufn_2",
        "sky130_fd_sc_hd__ebufn_8",
        "sky130_fd_sc_hd__einvp_1",
        "sky130_fd_sc_hd__einvp_8",
        "sky130_fd_sc_hd__einvn_4",
    ]


def test_paths_expand_under_the_kit_root(kit):
    root = Path(os.environ["PDK_ROOT"])

    assert kit.liberty_dir == root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    assert kit.spice == root / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert kit.models == root / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.liberty_dir.is_dir()
    assert kit.spice.is_file()
    assert kit.models.is_file()


def test_cell_by_short_and_full_name(kit):
    short = kit.cell("ebufn_1")

    assert short is kit.cell("sky130_fd_sc_hd__ebufn_1")
    assert short.ports == ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
    assert (short.data, short.enable, short.output) == ("A", "TE_B", "Z")
    assert kit.cell("einvp_1").name == "sky130_fd_sc_hd__einvp_1"


def test_cell_not_in_the_kit_fails(kit):
    with pytest.raises(KitError, match="kit sky130: no cell buf_1"):
        kit.cell("buf_1")

    with pytest.raises(KitError, match="no cell ebufn_1x"):
        kit.cell("ebufn_1x")


def test_model_section_for_each_process(kit):
    assert [kit.model_section(process) for process in ("tt", "ss", "ff")] == ["tt", "ss", "ff"]

    with pytest.raises(KitError, match="process 'sf' has no model section"):
        kit.model_section("sf")


def test_kit_named_nokit_fails():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_ebufn_is_enabled_with_te_b_low(kit):
    for name in ("ebufn_1", "ebufn_2", "ebufn_8", "einvn_4"):
        cell = kit.cell(name)

        assert not cell.enable_active_high
        assert cell.enable_level(True) == 0
        assert cell.enable_level(False) == 1


def test_einvp_is_enabled_with_te_high(kit):
    for name in ("einvp_1", "einvp_8"):
        cell = kit.cell(name)

        assert cell.enable_active_high
        assert cell.enable_level(True) == 1
        assert cell.enable_level(False) == 0


def test_data_level_of_a_non_inverting_cell(kit):
    cell = kit.cell("ebufn_1")

    assert not cell.inverting
    assert (cell.data_level(0), cell.data_level(1)) == (0, 1)


def test_data_level_of_an_inverting_cell(kit):
    for name in ("einvp_1", "einvn_4"):
        cell = kit.cell(name)

        assert cell.inverting
        assert (cell.data_level(0), cell.data_level(1)) == (1, 0)


@pytest.mark.parametrize(
    "old, new, key",
    [
        ('liberty_glob = "sky130_fd_sc_hd__*.lib"\n', "", "liberty_glob"),
        ('typical = "tt_025C_1v80"\n', "", "typical"),
        ('three_state = "!TE"\n', "", "three_state"),
        ("[supplies]", "[supply]", "supplies"),
        ("[[cell]]", "[[cells]]", "cell"),
    ],
    ids=["liberty_glob", "typical", "cell three_state", "supplies", "cell"],
)
def test_kit_file_missing_a_key_fails(tmp_path, monkeypatch, old, new, key):
    path = broken_kit(tmp_path, monkeypatch, old, new)

    with pytest.raises(KitError, match=f"{path}: missing key '{key}'"):
        load_kit("sky130")


def test_kit_with_an_unset_variable_fails(tmp_path, monkeypatch):
    broken_kit(tmp_path, monkeypatch, "$PDK_ROOT/sky130A/libs.tech", "$UNFLOAT_UNSET_ROOT/sky130A/libs.tech")
    monkeypatch.delenv("UNFLOAT_UNSET_ROOT", raising=False)

    with pytest.raises(KitError, match="unset variable"):
        load_kit("sky130")


def test_garbled_kit_file_fails_naming_the_file(tmp_path, monkeypatch):
    path = broken_kit(tmp_path, monkeypatch, 'typical = "tt_025C_1v80"', 'typical = "tt_025C_1v80')

    with pytest.raises(KitError, match=str(path)):
        load_kit("sky130")


def test_the_kit_names_its_ngspice_initialisation_with_the_compatibility_mode():
    text = load_kit("sky130").init_text()

    assert "ngbehavior=hsa" in text


def test_a_missing_initialisation_file_fails(tmp_path):
    kit = dataclasses.replace(load_kit("sky130"), simulator_init=tmp_path / "nokit_spinit")

    with pytest.raises(KitError, match="nokit_spinit does not exist"):
        kit.init_text()


def test_a_kit_without_initialisation_gives_none():
    assert dataclasses.replace(load_kit("sky130"), simulator_init=None).init_text() is None
