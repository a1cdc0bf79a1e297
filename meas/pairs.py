import argparse
import re
import sys

AIM_F = 1e-15
AIM_REL = 0.01
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class PairsError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lines(path):
    # (line number, text) with continuations joined and comments dropped
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise PairsError(f"can't read {path}: {err}") from err
    out = []
    for number, text in enumerate(raw, 1):
        text = re.split(r"\s[$;]", text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + text[1:])
        else:
            out.append((number, text))
    return out


class Netlist:
    """The one subcircuit of an extracted netlist: its nets and the capacitance between each two."""

    def __init__(self, path):
        self.path = path
        self.spelling = {}
        self.caps = {}
        self.capped = set()
        self.mentioned = set()
        subckts = 0
        inside = ended = False
        for number, text in lines(path):
            words = text.split()
            head = words[0].lower()
            if head == ".subckt":
                if subckts:
                    raise PairsError(f"{path}:{number}: more than one subcircuit")
                subckts += 1
                inside = True
                for net in words[2:]:
                    if "=" not in net:
                        self.net(net, path, number)
            elif head == ".ends":
                if not inside:
                    raise PairsError(f"{path}:{number}: .ends without .subckt")
                inside, ended = False, True
            elif inside and head.startswith("c"):
                self.cap(words, path, number)
            elif inside and not head.startswith("."):
                for word in words[1:]:
                    if "=" in word:
                        break
                    self.mentioned.add(word.lower())
        if not subckts:
            raise PairsError(f"{path}: no .subckt")
        if not ended:
            raise PairsError(f"{path}: no .ends")
        if not self.caps:
            raise PairsError(f"{path}: no capacitor")

    def net(self, name, path, number):
        key = name.lower()
        seen = self.spelling.setdefault(key, name)
        if seen != name:
            raise PairsError(f"{path}:{number}: nets {seen} and {name} differ only in case")
        return key

    def cap(self, words, path, number):
        if len(words) != 4:
            raise PairsError(f"{path}:{number}: garbled capacitor: {' '.join(words)}")
        try:
            farads = value(words[3])
        except ValueError:
            raise PairsError(f"{path}:{number}: garbled capacitor value {words[3]}") from None
        if farads < 0:
            raise PairsError(f"{path}:{number}: negative capacitor {words[3]}")
        a = self.net(words[1], path, number)
        b = self.net(words[2], path, number)
        # one net on both plates holds no charge
        if a == b:
            return
        key = frozenset((a, b))
        self.caps[key] = self.caps.get(key, 0.0) + farads
        self.capped.update(key)

    def find(self, name):
        key = name.lower()
        if key in self.capped:
            return key
        if key in self.spelling or key in self.mentioned:
            raise PairsError(f"net {name}: no capacitor touches it in {self.path}")
        raise PairsError(f"net {name} is not in {self.path}")

    def total(self, a):
        return sum(c for key, c in self.caps.items() if a in key)

    def between(self, a, b):
        return self.caps.get(frozenset((a, b)), 0.0)

    def neighbours(self, a):
        return {n for key in self.caps if a in key for n in key if n != a}

    def name(self, key):
        return self.spelling[key]


def aim(x, y):
    return max(AIM_F, AIM_REL * max(abs(x), abs(y)))


def parse_pairs(netlist, texts):
    pairs = []
    swap = {}
    for text in texts:
        parts = text.split(":")
        if len(parts) != 2 or not all(parts):
            raise PairsError(f"pair {text}: expected A:B")
        a, b = (netlist.find(part) for part in parts)
        if a == b:
            raise PairsError(f"pair {text}: one net twice")
        for net in (a, b):
            if net in swap:
                raise PairsError(f"pair {text}: {netlist.name(net)} is in another pair")
        swap[a], swap[b] = b, a
        pairs.append((a, b))
    if not pairs:
        raise PairsError("no pair given")
    return pairs, swap


class Compared:
    def __init__(self, pair, left, right, x, y):
        self.pair, self.left, self.right, self.x, self.y = pair, left, right, x, y
        self.diff = abs(x - y)
        self.aim = aim(x, y)
        self.met = self.diff <= self.aim

    def badness(self):
        return (self.diff / self.aim, self.diff)


def compare(netlist, pairs, swap):
    """Per pair: its totals, and each coupling C(a, n) against C(b, swap(n))."""
    out = []
    for a, b in pairs:
        total = Compared((a, b), (a,), (b,), netlist.total(a), netlist.total(b))
        others = netlist.neighbours(a) | {swap.get(m, m) for m in netlist.neighbours(b)}
        couplings = []
        for n in sorted(others - {a, b}):
            m = swap.get(n, n)
            couplings.append(Compared((a, b), (a, n), (b, m), netlist.between(a, n), netlist.between(b, m)))
        out.append((total, couplings))
    return out


def fmt(netlist, nets):
    return "-".join(netlist.name(n) for n in nets)


def report(netlist, results):
    ff = 1e15
    rows = ["totals, fF"]
    for total, _ in results:
        a, b = total.pair
        rows.append(f"{fmt(netlist, (a,))}:{fmt(netlist, (b,))}  {total.x * ff:.3f}  {total.y * ff:.3f}  "
                    f"diff {total.diff * ff:.3f}")
    rows.append("couplings over the aim, fF")
    listed = set()
    for _, couplings in results:
        for c in couplings:
            key = frozenset((frozenset(c.left), frozenset(c.right)))
            if c.met or key in listed:
                continue
            listed.add(key)
            rows.append(f"{fmt(netlist, c.left)}  {c.x * ff:.3f}  {fmt(netlist, c.right)}  {c.y * ff:.3f}  "
                        f"diff {c.diff * ff:.3f}")
    if not listed:
        rows.append("none")
    rows.append(f"summary, aim {AIM_REL * 100:g} % or {AIM_F * ff:g} fF")
    for total, couplings in results:
        a, b = total.pair
        line = (f"{fmt(netlist, (a,))}:{fmt(netlist, (b,))}  total diff {total.diff * ff:.3f} fF "
                f"aim {total.aim * ff:.3f} {'met' if total.met else 'missed'}")
        if couplings:
            worst = max(couplings, key=Compared.badness)
            line += (f", coupling {fmt(netlist, worst.left)} / {fmt(netlist, worst.right)} diff "
                     f"{worst.diff * ff:.3f} fF aim {worst.aim * ff:.3f} {'met' if worst.met else 'missed'}")
        else:
            line += ", no coupling"
        rows.append(line)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="extracted capacitance of paired nets: totals and couplings to the other half, "
                    "against 1 % or 1 fF")
    parser.add_argument("netlist", help="Magic's extracted netlist, one subcircuit")
    parser.add_argument("pairs", nargs="+", help="A:B, names without regard to case")
    args = parser.parse_args(argv)
    try:
        netlist = Netlist(args.netlist)
        pairs, swap = parse_pairs(netlist, args.pairs)
    except PairsError as err:
        print(f"pairs: {err}", file=sys.stderr)
        return 1
    print("\n".join(report(netlist, compare(netlist, pairs, swap))))
    return 0


if __name__ == "__main__":
    sys.exit(main())
