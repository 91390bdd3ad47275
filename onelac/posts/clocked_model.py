"""Event model against the transistors"""

import sys
from pathlib import Path

import numpy as np

from onelac.lib import model

from onelac.lib import ngspice

from onelac.lib import raw
from onelac.lib.events import EVENT_NODES, decode_events, match
from onelac.lib.report import figure, progress

BENCHES = ngspice.ROOT / "benches"
RELEASE = 0.5e-6
START = RELEASE + 10e-6
TWO_TONE_STOP = 61.5e-6
PARK = 0.29375
RATES = [3.125, 6.25, 12.5, 25.0]
SHIFT = 0.025
SINE_PERIODS = 4


def two_tone(time):
    elapsed = np.clip(time - START, 0, 50e-6)
    return PARK + 0.1 * np.sin(2 * np.pi * 7e3 * elapsed) + 0.09 * np.sin(2 * np.pi * 11e3 * elapsed)


def full_scale_sine(time):
    return PARK + 0.2 * np.sin(2 * np.pi * 1e3 * np.clip(time - START, 0, None))


def fit(corner, vdd, taps, window):
    """Model parameters from the block runs."""
    tap = [taps[f"tap{j}"] for j in range(model.TAPS)]

    # each tree's output against the tap it selects, the upper tree passing T(k+1)
    tree_up = [0.0] + [taps[f"tree_hi{code}"] - tap[code + 1] for code in range(32)]
    tree_dn = [taps[f"tree_lo{code}"] - tap[code] for code in range(32)] + [0.0]

    # comparator trip points against the threshold they were given
    comparator_up = np.interp(range(model.TAPS), [1, 16, 32],
                              [window[f"trip_up_{place}"] - given for place, given in ((1, 0.1125), (2, 0.3), (3, 0.5))])
    comparator_dn = np.interp(range(model.TAPS), [0, 15, 31],
                              [window[f"trip_dn_{place}"] - given for place, given in ((1, 0.1), (2, 0.2875), (3, 0.4875))])

    # delays from the crossing of each static trip point
    trip_up, trip_dn = window["trip_up_2"], window["trip_dn_2"]
    delay_up, delay_dn, recovery_up, recovery_dn = [], [], [], []
    for index, rate in enumerate(RATES, 1):
        name = str(index)
        slope = rate * 1e3
        rise = 12.5e-3 / slope
        step_up = 3e-6 + rise + 1.5e-6
        step_dn = step_up + 2e-6 + 2 * rise + 1.5e-6
        delay_up.append(window[f"up_rise_{name}"] - (3e-6 + (trip_up - 0.29375) / slope))
        delay_dn.append(window[f"dn_rise_{name}"] - (step_up + 2e-6 + (0.30625 - trip_dn) / slope))
        recovery_up.append(window[f"up_back_{name}"] - step_up)
        recovery_dn.append(window[f"dn_back_{name}"] - step_dn)

    # supply coupling of the window core alone, mid-scale, its thresholds from ideal
    # sources; the taps' own shift with vdda is not in it
    coupling_up = (window["trip_up_high"] - window["trip_up_low"]) / (2 * SHIFT)
    coupling_dn = (window["trip_dn_high"] - window["trip_dn_low"]) / (2 * SHIFT)

    return model.Parameters(
        corner=corner, taps=tap,
        offset_up=[float(value) for value in np.add(tree_up, comparator_up)],
        offset_dn=[float(value) for value in np.add(tree_dn, comparator_dn)],
        slopes=[rate * 1e3 for rate in RATES], delay_up=delay_up, delay_dn=delay_dn,
        recovery_up=max(recovery_up), recovery_dn=max(recovery_dn),
        coupling_up=coupling_up, coupling_dn=coupling_dn, vdda=vdd)


def compare(transistor, predicted):
    """Count error and worst time-stamp difference, in timer periods, of two event lists."""
    transistor = [event for event in transistor if not event.wrap]
    predicted = [event for event in predicted if not event.wrap]
    _, _, pairs = match(transistor, predicted, lambda a, b: (a.level, a.up) == (b.level, b.up))
    if not pairs:
        raise ValueError("no model event matches a transistor event")
    unmatched = len(transistor) + len(predicted) - 2 * len(pairs)
    return abs(len(transistor) - len(predicted)), max(abs(a.stamp - b.stamp) for a, b in pairs), unmatched


def sndr(params, samples=False):
    """Model events of the 1 kHz full-scale sine, reconstructed and fitted over whole periods."""
    stop = START + (SINE_PERIODS + 1.5) * 1e-3
    run = model.simulate(full_scale_sine, params, stop, step=5e-9)
    progress(f"model: {len(run.events)} events of the 1 kHz sine")

    # skip the first half period; the time stamps count from the reset's release
    if len(run.events) < 3:
        raise ValueError(f"the model gave {len(run.events)} events of the 1 kHz sine")
    offset = run.events[0].time - run.events[0].stamp * model.PERIOD
    first = START + 0.5e-3 - offset
    uniform = model.reconstruct(run.events, first, first + SINE_PERIODS * 1e-3, 1e6)
    db = model.sinad_db(uniform, 1e3, 1e6)
    return (db, uniform) if samples else db


def main():
    try:
        folder = Path(ngspice.environment("SIGNOFF_DIR"))
        corner = ngspice.environment("SIGNOFF_CORNER")
        vdd = float(ngspice.environment("SIGNOFF_VDD"))
        ngspice.write_spiceinit(folder, xspice=True)

        # run the blocks and fit the model
        progress(f"model: block runs at {corner}")
        taps = ngspice.figures(ngspice.run(folder, "taps", ngspice.compose(BENCHES / "taps.sp")))
        window = ngspice.figures(ngspice.run(folder, "model_window", ngspice.compose(BENCHES / "model_window.sp")))
        fit(corner, vdd, taps, window).save(folder / "model_parameters.json")
        params = model.Parameters.load(folder / "model_parameters.json")

        # run the transistors and the model on the two-tone input
        progress("model: two-tone input on the whole circuit")
        ngspice.run(folder, "model_twotone", ngspice.compose(BENCHES / "model_twotone.sp"))
        t, vectors = raw.read(folder / "model_twotone.raw", ["src"] + EVENT_NODES)
        transistor, _ = decode_events(t, vectors)
        predicted = model.simulate(two_tone, params, TWO_TONE_STOP,
                                   pd=((0.0, 1), (RELEASE + 0.5e-9, 0)), rst_n=((0.0, 0), (200.5e-9, 1))).events
        count_error, stamp_error, unmatched = compare(transistor, predicted)
        progress(f"model: {len(transistor)} transistor events, {len(predicted)} model events, {unmatched} unmatched")
        db = sndr(params)
    except (ngspice.RunError, model.ParameterError, raw.RawError, ValueError, KeyError, OSError) as error:
        print(f"onelac.posts.clocked_model: error: {error}", file=sys.stderr)
        return 1

    figure("count_error", count_error)
    figure("timestamp_error_periods", stamp_error)
    figure("sndr_db", db)
    figure("transistor_events", len(transistor))
    figure("model_events", len(predicted))
    figure("tap_error_mv", max(abs(value - (model.T0 + j * model.LSB)) for j, value in enumerate(params.taps)) * 1e3)
    figure("offset_up_mv", params.offset_up[16] * 1e3)
    figure("offset_dn_mv", params.offset_dn[15] * 1e3)
    figure("delay_up_ns", float(params.delay("up", 12.5e3)) * 1e9)
    figure("delay_dn_ns", float(params.delay("dn", 12.5e3)) * 1e9)
    figure("recovery_ns", max(params.recovery_up, params.recovery_dn) * 1e9)
    figure("coupling_up_mv_per_v", params.coupling_up * 1e3)
    figure("coupling_dn_mv_per_v", params.coupling_dn * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
