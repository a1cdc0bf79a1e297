import argparse
import os
import re
import subprocess
import sys
import time

from meas import bitstream, decisions, printed
from meas.wrdata import DataError, read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "model")

DECKS = {
    "loop": (
        "v1_reset", "v2_reset", "v1_out_reset", "v2_out_reset", "vg1_reset_mv", "vg2_reset_mv",
        "t_release", "t_first_sample",
        "v1_first", "v2_first",
        "dac_hi", "dac_lo", "dac2_hi", "dac2_lo", "dac3_hi", "dac3_lo",
        "delay_rise", "delay_fall",
    ),
    "loop32": (),
    "integ1": ("w1x", "w1y", "a1", "gbw1", "lag1", "vos1", "en1", "en1_10k"),
    "integ2": ("w2x", "w2y", "a2", "gbw2", "lag2"),
    "comp_r1": ("th_r1_yp", "th_r1_ym", "lag_comp", "missed_r1", "hy_r1_yp", "hy_r1_ym"),
    "comp_r0": ("th_r0_yp", "th_r0_ym", "missed_r0", "hy_r0_yp", "hy_r0_ym"),
}

# limit cycles that the loop decks write, counted after settling
LIMIT_CYCLES = {"loop": ("lc.txt", "lc_freq"), "loop32": ("lc32.txt", "lc32_freq")}
LC_START = 4e-6

# latch decisions against the preamp, counted over each loop deck's whole run out of reset
DECISIONS = {"loop": ("lc.txt", "loop_"), "loop32": ("lc32.txt", "loop32_")}

# the short bench's loop: reset state, release, dac levels and edge delays only
SHORT_LOOP = {"loop_stop": "6u", "edges_from": "2u"}

# as signoff's own runs; sourcepath finds the decks' project includes
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

class RunError(Exception):
    pass


def parse(text, deck, wanted):
    try:
        found = printed.figures(text, deck)
    except DataError as error:
        raise RunError(str(error)) from error
    missing = [name for name in wanted if name not in found]
    if missing:
        raise RunError(f"{deck}: no figure {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def write_deck(deck, directory, header, netlist, settings=None):
    with open(os.path.join(BENCH, f"{deck}.sp")) as handle:
        title, _, body = handle.read().partition("\n")
    for name, value in (settings or {}).items():
        body, count = re.subn(rf"^set {name} = .*$", f"set {name} = {value}", body, flags=re.MULTILINE)
        if count != 1:
            raise RunError(f"{deck}: no setting {name}")
    path = os.path.join(directory, f"{deck}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {os.path.abspath(header)}\n.include {os.path.abspath(netlist)}\n{body}")
    return path


def start(deck, directory, header, netlist, settings=None):
    path = write_deck(deck, directory, header, netlist, settings)
    log = open(os.path.join(directory, f"{deck}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=directory, stdout=log, stderr=subprocess.STDOUT), log


def finish(deck, directory, code):
    log = os.path.join(directory, f"{deck}.log")
    with open(log, errors="replace") as handle:
        text = handle.read()
    if code != 0:
        raise RunError(f"{deck}: ngspice exit {code}, see {log}")
    return parse(text, deck, DECKS[deck])


def limit_cycle(path, deck="loop", start=LC_START):
    try:
        data = read(path, {"time": "time", "clk": "v(clk)", "bs": "v(bs)"})
        level = (data["clk"].max() + data["clk"].min()) / 2
        times, bits = bitstream.clock_samples(data["time"], data["clk"], data["bs"], level, start)
        return bitstream.frequency(times, bits)
    except DataError as error:
        raise RunError(f"{deck}: {error}") from error


def decisions_against(path, deck="loop", prefix="loop_"):
    try:
        data = read(path, {"time": "time", "clk": "v(clk)", **decisions.COLUMNS})
        return decisions.figures(data, data["clk"].max(), prefix)
    except DataError as error:
        raise RunError(f"{deck}: {error}") from error


def run(directory, header, netlist, decks=tuple(DECKS), settings=None, jobs=2, limit_cycles=True):
    """Run the decks, at most jobs at once in the order given, and gather their figures."""
    os.makedirs(directory, exist_ok=True)
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    settings = settings or {}
    waiting = list(decks)
    running = {}
    done = {}
    try:
        while waiting or running:
            while waiting and len(running) < jobs:
                deck = waiting.pop(0)
                running[deck] = start(deck, directory, header, netlist, settings.get(deck))
            finished = [deck for deck, (process, _) in running.items() if process.poll() is not None]
            if not finished:
                time.sleep(0.2)
            for deck in finished:
                process, log = running.pop(deck)
                log.close()
                done[deck] = finish(deck, directory, process.returncode)
    finally:
        for process, log in running.values():
            process.kill()
            process.wait()
            log.close()
    figures = {}
    for deck in decks:
        figures.update(done[deck])
        if limit_cycles and deck in LIMIT_CYCLES:
            name, figure = LIMIT_CYCLES[deck]
            figures[figure] = limit_cycle(os.path.join(directory, name), deck)
        if deck in DECISIONS:
            name, prefix = DECISIONS[deck]
            figures.update(decisions_against(os.path.join(directory, name), deck, prefix))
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
