import argparse
import math
import os
import re
import subprocess
import sys

from meas import bitstream
from meas.wrdata import DataError, read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "model")

DECKS = {
    "integ1": ("w1x", "w1y", "a1", "gbw1", "lag1", "vos1", "en1", "en1_10k"),
    "integ2": ("w2x", "w2y", "a2", "gbw2", "lag2"),
    "comp": (
        "th_r1_yp", "th_r1_ym", "th_r0_yp", "th_r0_ym", "lag_comp", "missed_windows",
        "hy_r1_yp", "hy_r1_ym", "hy_r0_yp", "hy_r0_ym",
    ),
    "loop": (
        "v1_reset", "v2_reset", "t_release", "t_first_sample",
        "dac_hi", "dac_lo", "dac2_hi", "dac2_lo", "dac3_hi", "dac3_lo",
        "delay_rise", "delay_fall",
    ),
}

# lc.txt of the loop deck: settling skipped before the count
LC_START = 4e-6

# as signoff's own runs; sourcepath finds the decks' project includes
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=(.*)$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class RunError(Exception):
    pass


def parse(text, deck, wanted):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.match(line):
            raise RunError(f"{deck}: ngspice error at line {number}: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, rest = match.groups()
        words = rest.split()
        try:
            value = float(words[0]) if words else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{deck}: line {number} does not parse: {line.strip()}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"{deck}: no figure {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def write_deck(deck, directory, header, netlist):
    with open(os.path.join(BENCH, f"{deck}.sp")) as handle:
        title, _, body = handle.read().partition("\n")
    path = os.path.join(directory, f"{deck}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {os.path.abspath(header)}\n.include {os.path.abspath(netlist)}\n{body}")
    return path


def simulate(deck, directory, header, netlist):
    path = write_deck(deck, directory, header, netlist)
    log = os.path.join(directory, f"{deck}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise RunError(f"{deck}: ngspice exit {done.returncode}, see {log}")
    return parse(text, deck, DECKS[deck])


def limit_cycle(path, start=LC_START):
    try:
        data = read(path, {"time": "time", "clk": "v(clk)", "bs": "v(bs)"})
        level = (data["clk"].max() + data["clk"].min()) / 2
        times, bits = bitstream.clock_samples(data["time"], data["clk"], data["bs"], level, start)
        return bitstream.frequency(times, bits)
    except DataError as error:
        raise RunError(f"loop: {error}") from error


def run(directory, header, netlist, decks=tuple(DECKS)):
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    figures = {}
    for deck in decks:
        figures.update(simulate(deck, directory, header, netlist))
        if deck == "loop":
            figures["lc_freq"] = limit_cycle(os.path.join(directory, "lc.txt"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--deck", action="append", choices=list(DECKS), help="run these decks alone")
    args = parser.parse_args(argv)
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    unset = [name for name in names if not os.environ.get(name)]
    if unset:
        print(f"model_params: {', '.join(unset)} not set", file=sys.stderr)
        return 2
    try:
        figures = run(*(os.environ[name] for name in names), decks=args.deck or tuple(DECKS))
    except RunError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
