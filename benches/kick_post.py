#!/usr/bin/env python3
"""Ringing after the kick bench's events"""

import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tinsel.measure import RESOLUTION, MeasureError, bench_file, read_wrdata

# The solver resolves no response finer than about -100 dB of the mode that an
# event drives (a symmetric netlist converts common mode into differential mode
# only through rounding), so an early window below that is taken at that level.
FLOOR_DB = -100.0

EARLY = (0.0, 10e-9)
LATE = (40e-9, 50e-9)
LEAST_POINTS = 20


def peak_to_peak(time, signal, start, stop):
    """Peak-to-peak of the samples from start to stop, and the least step the data resolve there."""
    # Refuse a record that stops inside the window, because its last few nanoseconds still
    # hold enough points and a shorter late window reads less ringing. The slack is a small
    # fraction of the data's own step, for time written to nine digits.
    slack = 1e-3 * float(np.median(np.diff(time)))
    if time[0] > start + slack:
        raise MeasureError(
            f"data begin at {time[0] * 1e9:.3f} ns, after the window start at {start * 1e9:.3f} ns (truncated file)"
        )
    if time[-1] < stop - slack:
        raise MeasureError(
            f"data end at {time[-1] * 1e9:.3f} ns, before the window end at {stop * 1e9:.3f} ns (truncated file)"
        )

    # count the points inside
    inside = (time >= start) & (time <= stop)
    count = int(inside.sum())
    if count < LEAST_POINTS:
        raise MeasureError(
            f"{count} points from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, fewer than {LEAST_POINTS} "
            f"(data end at {time[-1] * 1e9:.1f} ns)"
        )
    window = signal[inside]
    return float(window.max() - window.min()), RESOLUTION * float(np.abs(window).max())


def ringing(data, event, driven, judged):
    """Late over early peak-to-peak of each judged output, in dB, after one event."""
    time = data["time"]
    windows = {}
    for name in judged:
        early, early_floor = peak_to_peak(time, data[name], event + EARLY[0], event + EARLY[1])
        late, late_floor = peak_to_peak(time, data[name], event + LATE[0], event + LATE[1])
        windows[name] = (early, early_floor, max(late, late_floor))

    # refuse an event that drove nothing
    reference, reference_floor, _ = windows[driven]
    if not reference > reference_floor:
        raise MeasureError(
            f"{driven} moves {reference:.3e} V in the first 10 ns after {event * 1e9:.0f} ns, "
            f"not above the {reference_floor:.3e} V that the data resolve"
        )

    # compare each output with its own early swing, or the floor below the driven one
    floor = reference * 10.0 ** (FLOOR_DB / 20.0)
    ratios = {}
    for name, (early, _, late) in windows.items():
        ratios[name] = 20.0 * math.log10(late / max(early, floor))
        print(
            f"kick: {name} after {event * 1e9:.0f} ns swings {early:.4e} V early and {late:.4e} V late, "
            f"{ratios[name]:.2f} dB"
        )
    return ratios


def main():
    parser = argparse.ArgumentParser(description="ringing after the kick bench's input and supply events")
    parser.add_argument("--file", default="kick.txt")
    parser.add_argument("--common-ns", type=float, default=100.0, help="start of the common-mode impulse")
    parser.add_argument("--supply-ns", type=float, default=400.0, help="start of the supply step")
    parser.add_argument("--differential-ns", type=float, default=700.0, help="start of the differential impulse")
    args = parser.parse_args()

    events = [
        ("common", args.common_ns, "vcm", ["vod", "vcm"]),
        ("supply", args.supply_ns, "vcm", ["vod", "vcm"]),
        ("differential", args.differential_ns, "vod", ["vod"]),
    ]
    try:
        path = bench_file(args.file)
        data = read_wrdata(path, ["vod", "vcm"])
        print(f"kick: {len(data['time'])} points from {path}")
        figures = {}
        for label, start_ns, driven, judged in events:
            for name, ratio in ringing(data, start_ns * 1e-9, driven, judged).items():
                figures[f"ring_{label}_{name}_db"] = ratio
    except MeasureError as error:
        print(f"kick: {error}", file=sys.stderr)
        return 1

    # report the worst ratio, then each one
    print(f"ring_db = {max(figures.values()):.3f}")
    for name, ratio in figures.items():
        print(f"{name} = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
