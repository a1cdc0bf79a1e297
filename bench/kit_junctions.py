import os
import re
import sys

cells = ["dfrtp_1", "dfrtn_1", "dlclkp_1", "nand2_1", "inv_1", "inv_2", "clkbuf_2"]
prefix = "sky130_fd_sc_hd__"
suffix = "_ext"
kit = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
out = "build/junctions/sampler_ext.spice"


# signoff takes any name with the kit's prefix for a kit cell, so the copies drop it
def renamed(name):
    return name[len(prefix):] + suffix


def kit_ports(name):
    with open(kit) as f:
        for line in f:
            w = line.split()
            if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
                return w[2:]
    sys.exit(f"{name}: not in {kit}")


def extracted(name):
    with open(f"build/extracted/{name}.spice") as f:
        lines = f.read().splitlines()
    head = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    if len(head) != 1:
        sys.exit(f"{name}: {len(head)} subcircuits in its extraction")
    body = lines[head[0]:]
    ports = body[0].split()[2:]
    want = kit_ports(name)
    # instances connect by position, so the extraction takes the kit's port order
    if sorted(ports) != sorted(want):
        sys.exit(f"{name}: extracted ports {ports}, kit ports {want}")
    body[0] = " ".join([".subckt", renamed(name)] + want)
    ends = [i for i, l in enumerate(body) if l.lower().startswith(".ends")]
    if not ends:
        sys.exit(f"{name}: no .ends")
    body[ends[0]] = ".ends " + renamed(name)
    return body[: ends[0] + 1]


def sampler():
    with open("circuit/sampler.spice") as f:
        text = f.read()
    text = re.sub(r"^(\.subckt\s+)sampler\b", r"\1sampler_ext", text, flags=re.M | re.I)
    text = re.sub(r"^(\.ends\s+)sampler\b", r"\1sampler_ext", text, flags=re.M | re.I)
    used = set(re.findall(prefix + r"\w+", text))
    if used != {prefix + c for c in cells}:
        sys.exit(f"sampler kit cells {sorted(used)}, extracted {cells}")
    return re.sub(r"\b" + prefix + r"\w+", lambda m: renamed(m.group(0)), text)


def table(log):
    corners = ["tt", "ss_cold", "ff_hot"]
    rows = [("rise", "clk fall to d1 rise", "ps"), ("fall", "clk fall to d1 fall", "ps"),
            ("skew", "skew, rise - fall", "ps"), ("idd", "vdd current", "uA")]
    found = {}
    with open(log) as f:
        for line in f:
            m = re.match(r"kit_junctions (\w+): (.*)", line)
            if m:
                found[m.group(1)] = dict(kv.split("=") for kv in m.group(2).split(", "))
    missing = [c for c in corners if c not in found]
    if missing:
        sys.exit(f"no figures at {', '.join(missing)} in {log}")
    print("| corner | figure | unit | plain | extracted | extracted - plain | % |")
    print("|---|---|---|---|---|---|---|")
    for c in corners:
        v = found[c]
        for key, label, unit in rows:
            u = unit.lower()
            d = 1 if u == "ps" else 2
            print(f"| {c} | {label} | {unit} | {float(v[f'{key}_{u}']):.{d}f} | {float(v[f'{key}_ext_{u}']):.{d}f} "
                  f"| {float(v[f'{key}_diff_{u}']):+.{d}f} | {float(v[f'{key}_diff_pct']):+.1f} |")


if len(sys.argv) > 1:
    table(sys.argv[1])
    sys.exit()
os.makedirs(os.path.dirname(out), exist_ok=True)
lines = ["* sampler_ext: circuit/sampler.spice on the Magic extraction of its kit cells"]
for c in cells:
    lines += extracted(prefix + c)
with open(out, "w") as f:
    f.write("\n".join(lines) + "\n" + sampler())
print(f"wrote {out}")
