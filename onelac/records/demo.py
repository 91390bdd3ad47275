"""Event table and plot of a sine run"""

import argparse
import csv
from pathlib import Path

from onelac.lib.events import EVENT_NODES, threshold
from onelac.posts.clocked import compare, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.records.demo", description="Write the event table and a plot of a run.")
    parser.add_argument("raw")
    parser.add_argument("--start", type=float, required=True, help="stimulus start, s")
    parser.add_argument("--level", type=int, required=True, help="parked level")
    parser.add_argument("--out", default="build/demo")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Decode and align
    t, vectors, events = load(args.raw, ["src"] + EVENT_NODES)
    result = compare(t, vectors, events, args.start, args.level)
    matched = {id(event): crossing for crossing, event in result.pairs}
    print(f"{len(events)} events, {len(result.missed)} missed, {len(result.extra)} extra")

    # Write the event table
    with open(out / "events.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["time_us", "stamp", "level", "direction", "ideal_us", "error_us"])
        for event in events:
            crossing = matched.get(id(event))
            table.writerow([f"{event.time * 1e6:.4f}", event.stamp, event.level, "up" if event.up else "down",
                            f"{crossing.time * 1e6:.4f}" if crossing else "", f"{(event.time - crossing.time) * 1e6:.4f}" if crossing else "extra"])
    print(f"wrote {out / 'events.csv'}")

    # Plot the input against the reported levels
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    axes.plot(t * 1e6, vectors["src"], color="0.6", linewidth=1, label="source")
    times = [args.start * 1e6] + [event.time * 1e6 for event in events] + [t[-1] * 1e6]
    levels = [threshold(args.level)] + [threshold(event.level) for event in events]
    axes.step(times, levels + levels[-1:], where="post", color="tab:blue", linewidth=1, label="reported level T(k)")
    axes.plot([event.time * 1e6 for event in events], [threshold(event.level) for event in events], ".", color="tab:red", markersize=4, label="events")
    axes.set_xlim(args.start * 1e6 - 1, t[-1] * 1e6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("volts")
    axes.set_title(f"{len(events)} events, {len(result.missed)} missed, {len(result.extra)} extra")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "sine_full.png")
    print(f"wrote {out / 'sine_full.png'}")


if __name__ == "__main__":
    main()
