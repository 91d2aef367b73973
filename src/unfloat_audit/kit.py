import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    data: str
    enable: str
    output: str
    function: str
    three_state: str

    @property
    def inverting(self):
        return self.function.startswith("!")

    @property
    def enable_active_high(self):
        # three_state names the level that floats Z: "!TE" floats on TE low
        return self.three_state.startswith("!")

    def enable_level(self, enabled):
        return 1 if enabled == self.enable_active_high else 0

    def data_level(self, output_level):
        return 1 - output_level if self.inverting else output_level


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    liberty_dir: Path
    liberty_glob: str
    spice: Path
    models: Path
    typical: str
    process: dict
    supplies: dict
    cells: tuple = field(default_factory=tuple)
    devices: dict = field(default_factory=dict)
    magicrc: Path = None
    layouts: Path = None
    other_models: Path = None
    simulator_init: Path = None

    def init_text(self):
        """The kit's ngspice initialisation, which every run reads as its .spiceinit, or None where the kit gives none."""
        if self.simulator_init is None:
            return None
        if not self.simulator_init.is_file():
            raise KitError(f"kit {self.name}: ngspice initialisation {self.simulator_init} does not exist")
        return self.simulator_init.read_text()

    def cell(self, name):
        for cell in self.cells:
            if name in (cell.name, cell.name.removeprefix(self.library + "__")):
                return cell
        known = ", ".join(c.name for c in self.cells)
        raise KitError(f"kit {self.name}: no cell {name} (cells: {known})")

    def model_section(self, process_name):
        try:
            return self.process[process_name]
        except KeyError:
            raise KitError(f"kit {self.name}: process {process_name!r} has no model section") from None


def expand(text):
    expanded = os.path.expandvars(text)
    if "$" in expanded:
        raise KitError(f"unset variable in {text!r}")
    return expanded


def kits_folder():
    return Path(os.environ.get("UNFLOAT_KITS", Path(__file__).resolve().parents[2] / "kits"))


def load_kit(name):
    path = kits_folder() / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"no kit description {path} for kit {name!r}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: does not parse: {error}") from None
    try:
        cells = tuple(
            Cell(
                name=c["name"],
                ports=tuple(c["ports"]),
                data=c["data"],
                enable=c["enable"],
                output=c["output"],
                function=c["function"],
                three_state=c["three_state"],
            )
            for c in data["cell"]
        )
        return Kit(
            name=data["name"],
            library=data["library"],
            liberty_dir=Path(expand(data["liberty_dir"])),
            liberty_glob=data["liberty_glob"],
            spice=Path(expand(data["spice"])),
            models=Path(expand(data["models"])),
            typical=data["typical"],
            process=dict(data["process"]),
            supplies=dict(data["supplies"]),
            cells=cells,
            devices=dict(data.get("devices", {})),
            magicrc=Path(expand(data["magicrc"])) if "magicrc" in data else None,
            layouts=Path(expand(data["layouts"])) if "layouts" in data else None,
            other_models=Path(expand(data["other_models"])) if "other_models" in data else None,
            simulator_init=Path(expand(data["simulator_init"])) if "simulator_init" in data else None,
        )
    except KeyError as missing:
        raise KitError(f"{path}: missing key {missing}") from None
