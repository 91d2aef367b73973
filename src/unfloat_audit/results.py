import math
import re

VALUE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILURE = re.compile(r"error|failed|aborted|singular|timestep too small|no convergence", re.IGNORECASE)

# ngspice tries dynamic and true gmin stepping, then source stepping, then a transient to find the operating point;
# only when the last fails does it abort the analysis, which the failure pattern catches
FALLBACK = re.compile(r"^warning: (dynamic gmin|true gmin|source) stepping failed$", re.IGNORECASE)

# every other warning fails the deck; the kit's BSIM4 cards of some bins carry a negative Eta0, which ngspice
# reports when it checks them at ff and ss, and which the project leaves as the kit ships it
WARNING = re.compile(r"^warning\b", re.IGNORECASE)
ALLOWED_WARNINGS = (FALLBACK, re.compile(r"^warning: eta0 = \S+ is negative\.$", re.IGNORECASE))


class SimulationError(Exception):
    pass


def parse_output(text, deck):
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line) and not FALLBACK.match(line.strip())]
    if failures:
        shown = "; ".join(failures[:5])
        raise SimulationError(f"{deck}: ngspice reported {len(failures)} failure(s): {shown}")
    warnings = [
        line.strip()
        for line in text.splitlines()
        if WARNING.match(line.strip()) and not any(allowed.match(line.strip()) for allowed in ALLOWED_WARNINGS)
    ]
    if warnings:
        shown = "; ".join(dict.fromkeys(warnings[:20]))
        raise SimulationError(f"{deck}: ngspice printed {len(warnings)} warning(s) that are not allowed: {shown}")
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
