"""Datasheet tables"""

import math

import numpy as np
import pytest

from onelac.records import datasheet
from test_raw import write_raw

VDDD = 1.2
EDGES = (3e-6, 6e-6)


@pytest.mark.parametrize("text, value", [("1k", 1e3), ("100k", 1e5), ("1meg", 1e6), ("3.16e4", 3.16e4),
                                         ("-1.0", -1.0), ("2.2u", 2.2e-6), ("30K", 3e4)])
def test_spice_number(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_words():
    with pytest.raises(ValueError):
        datasheet.spice_number("{t_release + 10u}")


@pytest.mark.parametrize("z", [1.0, 5.0, 20.0, 29.0, 37.0])
def test_tail_against_erfc(z):
    assert datasheet.log10_tail(z) == pytest.approx(math.log10(0.5 * math.erfc(z / math.sqrt(2))), rel=1e-6)


def test_tail_far_out():
    # the leading terms of the asymptotic series at z = 200
    assert datasheet.log10_tail(200.0) == pytest.approx(-(20000 + math.log(200 * math.sqrt(2 * math.pi)))
                                                        / math.log(10), abs=1e-4)
    assert datasheet.log10_tail(30.0) == pytest.approx(datasheet.log10_tail(29.999999), abs=1e-4)


def bench(step=0.0):
    """A loop armed at 1 us, select edges at 3 and 6 us, a decision at 5 us."""
    t = np.arange(0, 8e-6, 0.5e-9)
    src = np.full_like(t, 0.3)
    vin = src.copy()

    # -10 mV decaying with 5 ns after each edge; the second leaves a step behind
    for edge in EDGES:
        after = t >= edge
        vin[after] -= 10e-3 * np.exp(-(t[after] - edge) / 5e-9)
    vin[t >= EDGES[1]] += step
    level = np.where(t < EDGES[0], 15, np.where(t < EDGES[1], 16, 17))
    columns = {"time": t, "v(src)": src, "v(vin)": vin,
               "v(up)": np.where((t > 5e-6) & (t < 5.2e-6), VDDD, 0.0), "v(dn)": np.zeros_like(t),
               "v(armed)": np.where(t > 1e-6, VDDD, 0.0)}
    for bit in range(5):
        columns[f"v(sel_hi{bit})"] = np.where((level >> bit) & 1, VDDD, 0.0)
    return columns


def vectors(columns):
    return columns["time"], {name[2:-1]: value for name, value in columns.items() if name != "time"}


def test_kicks():
    t, found = vectors(bench())
    kicks = datasheet.kicks(t, found)
    assert [(kick.before, kick.after) for kick in kicks] == [(15, 16), (16, 17)]
    for kick in kicks:
        assert kick.low == pytest.approx(-10e-3, rel=0.02)
        assert kick.high == 0.0
        assert kick.settled
        assert kick.settle == pytest.approx(5e-9 * math.log(20), abs=1e-9)


def test_kick_that_never_settles():
    t, found = vectors(bench(step=1e-3))
    first, second = datasheet.kicks(t, found)
    assert first.settled and not second.settled
    assert second.high == pytest.approx(1e-3, rel=0.01)
    assert second.settle == pytest.approx(t[-1] - EDGES[1], abs=1e-9)


def test_kicks_stop_at_a_decision():
    columns = bench()
    columns["v(vin)"] = columns["v(vin)"] + np.where(columns["time"] > 5e-6, 2e-3, 0.0)
    t, found = vectors(columns)
    first, _ = datasheet.kicks(t, found)
    assert first.settled and first.high == 0.0


def run_folder(root, bench_name, name, corner, parameters=""):
    run = root / "spec" / bench_name / name
    run.mkdir(parents=True)
    run.joinpath("run.sp").write_text(f"* run at {corner[:2]}, 1.2 V, 27 C\n.param vdd=1.2\n"
                                      f".param polarity=1 rsource=1k\n.param t_start={{t_release + 10u}}\n"
                                      f"{parameters}")
    return run


def test_kickback_table(tmp_path):
    run = run_folder(tmp_path, "sine_half", "tt_polarity_-1.0", "tt", ".param polarity=-1.0\n")
    write_raw(run / "sine_half.raw", bench())
    out = tmp_path / "kickback.md"
    assert datasheet.main(["kickback", str(tmp_path), "--command", "signoff sim x", "--out", str(out)]) == 0
    text = out.read_text()
    assert "onelac/records/datasheet.py" in text and "`signoff sim x`" in text
    cells = text.splitlines()[-1].strip("| ").split(" | ")
    assert cells[:7] == ["tt", "lower", "2", "-10.0", "15 to 16", "+0.0", "15 to 16"]
    assert float(cells[7]) == pytest.approx(15.0, abs=0.5)


NOISE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tinup               =  4.0025e-06
delay_up_ns = 150
delay_dn_ns = 100
band_up_mhz = 3.33333
band_dn_mhz = 5
trip_up_mv = -0.12
trip_dn_mv = 0.12
noise_up_uv = 100
noise_up_stage1_uv = 99
noise_dn_uv = 2000
noise_dn_stage1_uv = 1900
vth_noise_kohm = 62.5
"""


def test_noise_table(tmp_path):
    run = run_folder(tmp_path, "noise", "fast_hot", "fast_hot")
    tt = run_folder(tmp_path, "noise", "tt", "tt")
    tt.joinpath("run.log").write_text(NOISE_LOG)
    run.joinpath("run.log").write_text(NOISE_LOG)
    out = tmp_path / "noise.md"
    assert datasheet.main(["noise", str(tmp_path), "--command", "signoff sim y", "--out", str(out)]) == 0
    text = out.read_text()

    # 1 LSB is 125 sigma for the upper comparator, 6.25 for the lower one
    upper = math.log10(6.66666e6) + datasheet.log10_tail(125)
    lower = [math.log10(1e7) + datasheet.log10_tail(z) for z in (6.25, 3.125)]
    assert f"| fast_hot | upper | 150.0 | 3.33 | 100.0 | 99.0 | -0.120 | 1e{math.floor(upper)} |" in text
    assert f"| fast_hot | lower | 100.0 | 5.00 | 2000.0 | 1900.0 | +0.120 | {10 ** lower[0]:.3g} | " \
           f"{10 ** lower[1]:.3g} |" in text
    assert "| fast_hot | 62.5 |" in text
    assert text.index("| tt | upper") < text.index("| fast_hot | upper")


def test_noise_without_a_figure_fails(tmp_path, capsys):
    run = run_folder(tmp_path, "noise", "tt", "tt")
    run.joinpath("run.log").write_text(NOISE_LOG.replace("noise_dn_uv = 2000\n", ""))
    assert datasheet.main(["noise", str(tmp_path), "--command", "c", "--out", str(tmp_path / "n.md")]) == 1
    assert "no noise_dn_uv" in capsys.readouterr().err


def source_runs(root, results):
    for corner, polarity, ohms, missed, extra in results:
        run = run_folder(root, "sine_half", f"{corner}_polarity_{polarity}_rsource_{ohms}", corner,
                         f".param polarity={polarity}\n.param rsource={ohms}\n")
        if missed is not None:
            run.joinpath("post.log").write_text(f"reading sine_half.raw\nmissed_events = {missed}\n"
                                                f"extra_events = {extra}\n")


RESULTS = [("fast_hot", 1, "10k", 0, 0), ("fast_hot", 1, "30k", 0, 0), ("fast_hot", 1, "100k", 1, 0),
           ("fast_hot", -1, "10k", 0, 0), ("fast_hot", -1, "30k", 0, 2), ("fast_hot", -1, "100k", 0, 0),
           ("slow_cold", 1, "10k", 0, 0), ("slow_cold", 1, "30k", None, None)]


def test_refine(tmp_path):
    source_runs(tmp_path, RESULTS)
    out = tmp_path / "refine.txt"
    assert datasheet.main(["refine", str(tmp_path), "--out", str(out), "--points", "1"]) == 0
    assert out.read_text().splitlines() == ["fast_hot -1 17.3k", "fast_hot 1 54.8k"]


def test_source_table(tmp_path):
    coarse, fine = tmp_path / "coarse", tmp_path / "fine"
    source_runs(coarse, RESULTS)
    source_runs(fine, [("fast_hot", 1, "50k", 0, 0)])
    out = tmp_path / "source.md"
    (tmp_path / "empty").mkdir()
    assert datasheet.main(["source", str(tmp_path), "--command", "c", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| fast_hot | upper | 50 kOhm | 100 kOhm |" in text
    assert "| fast_hot | lower | 10 kOhm | 30 kOhm |" in text
    assert "| slow_cold | upper | 10 kOhm | - |" in text
    assert "| fast_hot | upper | 100 kOhm | 1 | 0 | FAIL | - | - | - |" in text
    assert "| slow_cold | upper | 30 kOhm | - | - | failed to run | - | - | - |" in text
    assert "At fast_hot, the lower half passes again at 100 kOhm." in text
    assert "The lowest failing source is 30 kOhm, at fast_hot in the lower half." in text
    assert "- slow_cold_polarity_1_rsource_30k: no figures written" in text

    # corners in the order tt, slow_cold, fast_hot
    rows = [line for line in text.splitlines() if line.startswith("| slow_cold") or line.startswith("| fast_hot")]
    assert rows[0].startswith("| slow_cold")


def test_refine_skips_values_tried(tmp_path):
    source_runs(tmp_path / "coarse", RESULTS)
    source_runs(tmp_path / "round1", [("fast_hot", 1, "54.8k", None, None)])
    out = tmp_path / "refine.txt"
    assert datasheet.main(["refine", str(tmp_path), "--out", str(out), "--points", "1"]) == 0
    assert out.read_text().splitlines() == ["fast_hot -1 17.3k"]
