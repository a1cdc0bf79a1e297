import numpy as np
import pytest

from meas import casc

T = np.arange(0, 12e-6, 2e-9)
HEADER = "time op1_c1 op1_c2 op2_c1 op2_c2"
HEADER_ID = HEADER + " op1_id1 op1_id2 op2_id1 op2_id2"


def case():
    """op-amp 1 swings +-6 uA about 10 uA; op-amp 2 cuts side 2 off for 100 ns of every us after 4 us,
    where its source rises to 1.5 V; a deeper dip and a higher source before 4 us are reset, outside the window."""
    s = np.sin(2 * np.pi * 2e6 * T)
    op1_id1, op1_id2 = 10e-6 + 6e-6 * s, 10e-6 - 6e-6 * s
    op1_c1, op1_c2 = 0.30 - 0.02 * s, 0.30 + 0.02 * s
    op2_id1, op2_id2 = np.full_like(T, 10e-6), np.full_like(T, 10e-6)
    op2_c1, op2_c2 = np.full_like(T, 0.32), np.full_like(T, 0.32)
    cut = (T >= 4e-6) & ((T % 1e-6) < 100e-9)
    op2_id2[cut], op2_c2[cut] = -2e-9, 1.5
    early = (T > 1e-6) & (T < 1.2e-6)
    op2_id1[early], op2_c1[early] = -5e-6, 1.7
    return np.column_stack([T, op1_c1, op1_c2, op2_c1, op2_c2, op1_id1, op1_id2, op2_id1, op2_id2])


def write(folder, data, header=HEADER_ID, name="casc.txt"):
    np.savetxt(folder / name, data, header=header, comments="")


def run(folder, monkeypatch, capsys, ids, start="4e-6"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_IDS", ids)
    code = casc.main(["--start", start])
    out = capsys.readouterr().out
    return code, {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_case(tmp_path, monkeypatch, capsys):
    write(tmp_path, case())
    code, f = run(tmp_path, monkeypatch, capsys, "1")
    assert code == 0
    assert f["casc1_id_min_ua"] == pytest.approx(4.0, abs=0.01)
    assert f["casc1_c_max_v"] == pytest.approx(0.32, abs=1e-4)
    assert f["casc1_cut_pct"] == 0
    assert f["casc2_id_min_ua"] == pytest.approx(-2e-3)
    assert f["casc2_c_max_v"] == pytest.approx(1.5)
    assert f["casc2_id_median_ua"] == pytest.approx(10.0)
    assert f["casc2_cut_pct"] == pytest.approx(10.0, abs=0.1)


def test_voltages_alone(tmp_path, monkeypatch, capsys):
    write(tmp_path, case()[:, :5], HEADER)
    code, f = run(tmp_path, monkeypatch, capsys, "0")
    assert code == 0
    assert f["casc2_c_max_v"] == pytest.approx(1.5)
    assert "casc2_id_min_ua" not in f


@pytest.mark.parametrize("damage", ["missing", "no_currents", "garbled", "nan", "short", "backwards"])
def test_bad_input_fails(tmp_path, monkeypatch, capsys, damage):
    data, start = case(), "4e-6"
    if damage == "no_currents":
        write(tmp_path, data[:, :5], HEADER)
    elif damage == "garbled":
        write(tmp_path, data)
        text = (tmp_path / "casc.txt").read_text().splitlines()
        text[100] = text[100][:20] + " x?"
        (tmp_path / "casc.txt").write_text("\n".join(text) + "\n")
    elif damage == "nan":
        data[3000, 6] = np.nan
        write(tmp_path, data)
    elif damage == "short":
        write(tmp_path, data)
        start = "11.5e-6"
    elif damage == "backwards":
        data[10, 0] = data[9, 0]
        write(tmp_path, data)
    code, f = run(tmp_path, monkeypatch, capsys, "1", start)
    assert code == 1
    assert f == {}
