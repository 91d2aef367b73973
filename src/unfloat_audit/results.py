import math
import re

VALUE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILURE = re.compile(r"error|failed|aborted|singular|timestep too small|no convergence", re.IGNORECASE)

# ngspice tries dynamic and true gmin stepping, then source stepping, then a transient to find the operating point;
# only when the last fails does it abort the analysis, which the failure pattern catches
FALLBACK = re.compile(r"^warning: (dynamic gmin|true gmin|source) stepping failed$", re.IGNORECASE)


class SimulationError(Exception):
    pass


def parse_output(text, deck):
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line) and not FALLBACK.match(line.strip())]
    if failures:
        shown = "; ".join(failures[:5])
        raise SimulationError(f"{deck}: ngspice reported {len(failures)} failure(s): {shown}")
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if not math.isfinite(value):
                raise SimulationError(f"{deck}: ngspice printed {match.group(1)} = {match.group(2)}")
            values[match.group(1)] = value
    return values


def require(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:8])
        raise SimulationError(f"{deck}: {len(missing)} measurement(s) missing from the ngspice output: {shown}")
    return {name: values[name] for name in names}
