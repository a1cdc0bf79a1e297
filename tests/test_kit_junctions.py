import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "kit_junctions.py")


def figures(rise, rise_ext):
    values = {"rise_ps": rise, "rise_ext_ps": rise_ext, "rise_diff_ps": rise_ext - rise,
              "rise_diff_pct": 100 * (rise_ext / rise - 1)}
    for key in ("fall", "skew"):
        values.update({f"{key}_ps": 1, f"{key}_ext_ps": 1, f"{key}_diff_ps": 0, f"{key}_diff_pct": 0})
    values.update({"idd_ua": 8, "idd_ext_ua": 12, "idd_diff_ua": 4, "idd_diff_pct": 50})
    return ", ".join(f"{k}={v:g}" for k, v in values.items())


def run(tmp_path, corners):
    log = tmp_path / "sim.log"
    log.write_text("".join(f"kit_junctions {c}: {figures(700, 900)}\nNot a sign-off.\n" for c in corners))
    return subprocess.run([sys.executable, SCRIPT, str(log)], capture_output=True, text=True, cwd=ROOT)


def test_table_of_known_figures(tmp_path):
    r = run(tmp_path, ["tt", "ss_cold", "ff_hot"])
    assert r.returncode == 0, r.stderr
    assert "| tt | clk fall to d1 rise | ps | 700.0 | 900.0 | +200.0 | +28.6 |" in r.stdout
    assert "| ff_hot | vdd current | uA | 8.00 | 12.00 | +4.00 | +50.0 |" in r.stdout


def test_missing_corner_fails(tmp_path):
    r = run(tmp_path, ["tt", "ff_hot"])
    assert r.returncode != 0
    assert "ss_cold" in r.stderr


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("kit_junctions tt: rise_ps=700, rise_ext_ps\n")
    r = subprocess.run([sys.executable, SCRIPT, str(log)], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode != 0
