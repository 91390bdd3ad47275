"""Edge-by-edge comparison of the control's two copies, on synthetic waveforms"""

import numpy as np
import pytest

from onelac.posts import clockless_control as hcompare

SUPPLY = 1.2
EDGE = 20e-12
STEP = 5e-12
END = 400e-9

# One up step, one down step and one offer that waits on a release, as (node, rising edges, falling edges) in ns.
# Every interval below is the copy T figure; copy M scales each one.
CAUSES = {
    "rst_n": ([10], []),
    "armed": ([50], []),
    "upbuf": ([100], [110]),
    "dnbuf": ([250], [260]),
    "release_req": ([150], [153]),
    "grant_release": ([151], [152]),
    "ev_ack": ([130], [160]),
}
# (node, cause node, rising cause, interval in ns, rising effect)
ANSWERS = [
    ("inc", "upbuf", True, 0.6, True),
    ("sel_hi0", "inc", True, 1.4, True),
    ("dec", "dnbuf", True, 0.7, True),
    ("sel_lo0", "dec", True, 1.5, True),
    ("offer", "sel_hi0", True, 2.0, True),
    ("grant_offer", "offer", True, 0.1, True),
    ("ev_req", "grant_offer", True, 1.0, True),
    ("ev_req", "ev_ack", True, 0.5, False),
]


def waveform(t, rises, falls):
    v = np.zeros_like(t)
    for at in sorted([(time, 1) for time in rises] + [(time, 0) for time in falls]):
        ramp = np.clip((t - at[0] * 1e-9) / EDGE, 0, 1)
        v = np.where(t >= at[0] * 1e-9, SUPPLY * ramp if at[1] else SUPPLY * (1 - ramp), v)
    return v


def copy_edges(scale, drop=None, early=None):
    """Edge times in ns of every node of one copy, each answer's interval scaled."""
    found = {name: (list(rises), list(falls)) for name, (rises, falls) in CAUSES.items()}
    for name, cause, rising, interval, effect_rising in ANSWERS:
        at = found[cause][0 if rising else 1][0] + interval * scale
        found.setdefault(name, ([], []))[0 if effect_rising else 1].append(at)
    # the control lowers inc and the offer, the done loop runs, and an offer waits on the release
    found["inc"][1].append(found["inc"][0][0] + 5)
    found["offer"][0].append(151.5)
    found["offer"][1].extend([found["offer"][0][0] + 3, 158])
    found["grant_offer"][0].append(152 + 0.3 * scale)
    found["grant_offer"][1].extend([found["grant_offer"][0][0] + 3, 158.2])
    found["done"] = ([200], [210])
    found["en_up"] = ([200 + 1.2 * scale], [99])
    if drop:
        found[drop] = ([], [])
    if early:
        found[early] = ([0.5] + found.get(early, ([], []))[0], found.get(early, ([], []))[1])
    return found


def vectors_of(scales, drop=None, fault=False, early=None):
    t = np.arange(0, END, STEP)
    vectors = {"vddd": np.full_like(t, SUPPLY),
               hcompare.FAULT: waveform(t, [300] if fault else [], [])}
    for copy, scale in zip(hcompare.COPIES, scales):
        found = copy_edges(scale, drop if copy == "m" else None, early if copy == "m" else None)
        names = hcompare.CONTROL + ["upbuf", "dnbuf", "rst_n", "pd", "wake_done", "grant_watch"]
        for name in names:
            rises, falls = found.get(name, ([], []))
            vectors[hcompare.node(copy, name)] = waveform(t, rises, falls)
    return t, vectors


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    def go(scales=(1.0, 1.0), drop=None, fault=False, log="", early=None):
        t, vectors = vectors_of(scales, drop, fault, early)
        monkeypatch.setattr(hcompare.raw, "read", lambda path, names: (t, vectors))
        (tmp_path / "run.log").write_text(log)
        hcompare.compare(tmp_path)
        lines = capsys.readouterr().out.splitlines()
        return dict(line.split(" = ") for line in lines if " = " in line)
    return go


def test_equal_copies_agree(run):
    figures = run()
    assert float(figures["worst_error_pct"]) < 0.5
    assert figures["timing_faults"] == "0"
    assert figures["events"] == "1"


def test_slower_netlist_shows_its_error(run):
    figures = run(scales=(1.0, 1.2))
    assert float(figures["worst_error_pct"]) == pytest.approx(20, abs=1.5)


def test_waiting_offer_is_timed_from_the_release():
    t, vectors = vectors_of((1.0, 1.0))
    copy = hcompare.Copy(t, vectors, "t", SUPPLY / 2)
    waited = hcompare.intervals(copy)["release_to_offer"]
    assert len(waited) == 1
    # from the release's grant at 151 ns to the offer's grant at 152.3 ns
    assert waited[0][0] == pytest.approx(151e-9, abs=20e-12)
    assert waited[0][1] == pytest.approx(1.3e-9, abs=20e-12)


def test_edges_before_the_reset_release_are_left_out(run):
    # the netlist's outputs come up from Icarus's initial state at 0.5 ns
    figures = run(scales=(1.0, 1.2), early="sel_hi4")
    assert float(figures["worst_error_pct"]) == pytest.approx(20, abs=1.5)


def test_missing_edge_fails(run):
    with pytest.raises(ValueError, match="did not switch alike"):
        run(drop="sel_hi0")


def test_fired_monitor_counts(run):
    assert run(fault=True)["timing_faults"] == "1"


def test_late_input_inside_a_step_back(run):
    # ngspice stepped back from 100.65 ns to 100.55 ns, across m_inc's edge at 100.6 ns
    figures = run(log="Error: time reversal (1.0065e-07->1.0055e-07) in Icarus Shim VPI!\n")
    assert figures["cosim_reversals"] == "1"
    assert figures["late_inputs"] == "1"


def test_unread_reversal_line_fails(run):
    with pytest.raises(ValueError, match="cannot read"):
        run(log="Error: time reversal (garbled) in Icarus Shim VPI!\n")
