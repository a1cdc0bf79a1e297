import argparse
import glob
import os
import sys

import numpy as np

from meas import decisions, printed
from meas.wrdata import DataError, read

# adopted is bench/loop.inc as it is; ref is finer in step and every tolerance, refh halves ref
SETTINGS = {
    "ref": ("0.25n", ".option trtol=1 chgtol=1e-16 reltol=1e-4"),
    "refh": ("0.125n", ".option trtol=0.5 chgtol=5e-17 reltol=5e-5"),
    "adopted": None,
}
BENCHES = {"lc8": ("freq_mhz", 0.5, "%"), "dc": ("error_mv", 0.1, "mV")}
# every setting of dc runs 24 us, as lc8, not the bench's 46 us: the halved reference at 46 us had not
# finished after 4 hours
STOP = {"dc": "24u"}
CORNERS = ("tt", "ss_cold", "ff_hot")
START_S = 4e-6
STEP_LINE = ".csparam loop_step="


def compare(a, b, start=START_S, margin=decisions.MARGIN_V, slack=2e-9):
    """Decisions after start of two runs of one bench, each (times, differential, high).

    Returns the decisions changed, those changed where either run's differential is margin or more, and the count."""
    (ta, da, ha), (tb, db, hb) = a, b
    ka, kb = ta >= start, tb >= start
    if ka.sum() != kb.sum():
        raise DataError(f"{ka.sum()} decisions against {kb.sum()} after {start:g} s")
    if not ka.any():
        raise DataError(f"no decision after {start:g} s")
    if np.max(np.abs(ta[ka] - tb[kb])) > slack:
        raise DataError("the sampling edges of the two runs do not line up")
    changed = ha[ka] != hb[kb]
    firm = changed & ((np.abs(da[ka]) >= margin) | (np.abs(db[kb]) >= margin))
    return int(changed.sum()), int(firm.sum()), int(ka.sum())


def agrees(ref, value, limit, unit):
    if unit == "%":
        return abs(value / ref - 1.0) * 100 <= limit
    return abs(value - ref) <= limit


def stopped(deck, stop):
    """The deck with the stop time of its one tran line set to stop."""
    lines = deck.splitlines()
    found = [k for k, l in enumerate(lines) if l.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise DataError(f"{len(found)} tran lines in a loop deck")
    words = lines[found[0]].split()
    if len(words) < 3:
        raise DataError(f"no stop time on {lines[found[0]]!r}")
    words[2] = stop
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def decks(out):
    adopted = open("bench/loop.inc").read()
    # the adopted tolerances give way to the setting's own
    kept = [l for l in adopted.splitlines() if not (l.startswith(".option") and "tol=" in l)]
    if not any(l.startswith(STEP_LINE) for l in kept):
        raise DataError(f"bench/loop.inc has no {STEP_LINE} line")
    inc = "\n".join(kept) + "\n"
    line = next(l for l in kept if l.startswith(STEP_LINE))
    os.makedirs(out, exist_ok=True)
    benches = []
    for name, setting in SETTINGS.items():
        with open(f"{out}/loop_{name}.inc", "w") as f:
            f.write(adopted if setting is None else inc.replace(line, f"{STEP_LINE}{setting[0]}\n{setting[1]}"))
        for bench in BENCHES:
            deck = open(f"bench/{bench}.sp").read()
            if ".include bench/loop.inc" not in deck:
                raise DataError(f"bench/{bench}.sp does not include bench/loop.inc")
            if bench in STOP:
                deck = stopped(deck, STOP[bench])
            with open(f"{out}/{bench}_{name}.sp", "w") as f:
                f.write(deck.replace(".include bench/loop.inc", f".include {out}/loop_{name}.inc"))
            post = "python3 -m meas.loop lc" if bench == "lc8" else "python3 -m meas.loop dc"
            benches.append(bench_entry(f"{bench}_{name}", f"{out}/{bench}_{name}.sp", f"{post} --start {START_S:g}",
                                       240))
    write_config(f"{out}/stepref.toml", benches)


def bench_entry(name, deck, post, minutes):
    return f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\npost = "{post}"\nminutes = {minutes}\n'


def write_config(path, benches):
    """signoff/pwsdm.toml with these bench entries before its rows."""
    config = open("signoff/pwsdm.toml").read()
    cut = config.index("[[spec]]")
    with open(path, "w") as f:
        f.write(config[:cut] + "\n".join(benches) + "\n" + config[cut:])


def run_folder(out, bench, setting, corner):
    return f"{out}/{bench}.{setting}.{corner}"


def figures(text):
    return printed.figures(text, "post log", every_line=True)


def one(folder, pattern):
    found = glob.glob(f"{folder}/spec/*/*/{pattern}")
    if len(found) != 1:
        raise DataError(f"{len(found)} files {pattern} in {folder}")
    return found[0]


def load(folder, name):
    """One finished run: its figure of that name and its decisions."""
    values = figures(open(one(folder, "post.log")).read())
    if name not in values:
        raise DataError(f"no figure {name} in {folder}")
    data = read(one(folder, "loop.txt"), {"time": "time", **decisions.COLUMNS})
    return values[name], decisions.of(data, float(np.max(data["ck"])))


def table(out):
    """One line a bench and corner: the halved reference against ref, then the adopted setting against ref."""
    lines = ["bench corner | ref changed firm of | ref figure | refh figure | adopted figure | within | result"]
    ok = True
    for bench, (name, limit, unit) in BENCHES.items():
        for corner in CORNERS:
            try:
                runs = {s: load(run_folder(out, bench, s, corner), name) for s in ("ref", "refh", "adopted")}
                changed, firm, count = compare(runs["ref"][1], runs["refh"][1])
                values = {s: runs[s][0] for s in runs}
                fine = firm == 0
                close = agrees(values["ref"], values["adopted"], limit, unit)
                verdict = ("met" if fine and close else
                           "unmet: halving moved a firm decision" if not fine else
                           f"unmet: adopted outside {limit} {unit}")
                lines.append(f"{bench} {corner} | {changed} {firm} {count} | {values['ref']:.4f} | "
                             f"{values['refh']:.4f} | {values['adopted']:.4f} | {limit} {unit} | {verdict}")
                ok &= fine and close
            except DataError as error:
                lines.append(f"{bench} {corner} | - | - | - | - | {limit} {unit} | failed: {error}")
                ok = False
    return lines, ok


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["decks", "table"])
    parser.add_argument("--out", default="build/stepref")
    args = parser.parse_args(argv)
    try:
        if args.action == "decks":
            decks(args.out)
            return 0
    except DataError as error:
        print(f"stepref: {error}", file=sys.stderr)
        return 1
    lines, ok = table(args.out)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
