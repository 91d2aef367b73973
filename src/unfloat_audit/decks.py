import string
from importlib import resources


class DeckTemplate(string.Template):
    delimiter = "@"


def template_text(name):
    return resources.files(__package__).joinpath("decks", name).read_text()


def render(name, **values):
    try:
        return DeckTemplate(template_text(name)).substitute({k: str(v) for k, v in values.items()})
    except KeyError as missing:
        raise KeyError(f"deck template {name} needs a value for {missing}") from None


def number(value):
    return f"{value:.9g}"


def pwl_points(start_level, end_level, levels, parameter_names):
    """PWL pairs for an edge that follows the driver waveform from one level to another."""
    points = [f"0 {{{start_level}}}"]
    for level, name in zip(levels, parameter_names):
        points.append(f"{{t0+{name}}} {{{start_level}+({end_level}-{start_level})*{number(level)}}}")
    return " ".join(points)


def waveform_parameters(count):
    return [f"w{k}" for k in range(count)]


def waveform_defaults(count):
    """Waveform times that rise by 1 ps a point until alterparam sets them, so that ngspice reads an increasing PWL."""
    return " ".join(f"{name}={number((k + 1) * 1e-12)}" for k, name in enumerate(waveform_parameters(count)))


def alterparams(values):
    return "\n".join(f"alterparam {name}={number(value)}" for name, value in values.items())
