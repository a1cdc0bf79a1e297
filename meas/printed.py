"""Figures printed as "name = number" lines: ngspice echo lines, post logs, figure files."""
import math
import re

from meas.wrdata import DataError

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


def figures(text, where, every_line=False):
    """Each figure by name. Other lines are passed over unless every_line; an error line, a value that is
    not a finite number and a name given twice with two values all fail."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.match(line):
            raise DataError(f"{where}: ngspice error at line {number}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            if every_line:
                raise DataError(f"{where}: line {number} does not parse: {line.strip()}")
            continue
        name, rest = match.groups()
        words = rest.split()
        try:
            value = float(words[0]) if words else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DataError(f"{where}: line {number} does not parse: {line.strip()}")
        if name in found and found[name] != value:
            raise DataError(f"{where}: line {number}: {name} given twice")
        found[name] = value
    return found
