#!/usr/bin/env python3
"""Wake-up time and gain of the wakeup bench"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tinsel.measure import MeasureError, bench_file, crossings, read_wrdata, settle, tone


def wakes(args, data):
    time = data["time"]
    enable = data[args.enable]

    # find the enable edges at half the swing
    low, high = float(enable.min()), float(enable.max())
    if not high > low:
        raise MeasureError(f"{args.enable} never moves ({low:.4g} V throughout)")
    level = (low + high) / 2
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges of {args.enable} through {level:.3f} V, two wakes needed")

    # settle each wake against its own final amplitude
    periods = round(args.final_ns * 1e-9 * args.freq)
    results = []
    for number, edge in enumerate(rises, 1):
        later = falls[falls > edge]
        stop = float(later[0]) if len(later) else float(time[-1])
        if stop - edge < args.shortest_ns * 1e-9:
            raise MeasureError(
                f"wake {number} at {edge * 1e9:.1f} ns holds {(stop - edge) * 1e9:.1f} ns of data, "
                f"less than {args.shortest_ns:g} ns"
            )
        settling = settle(time, data[args.output], args.freq, edge, stop, args.tolerance, periods)
        emf = abs(tone(time, data[args.emf], args.freq, settling.final_start, settling.final_stop))
        if not emf > 0:
            raise MeasureError(f"no source tone in {args.emf} during wake {number}")
        gain = 20 * math.log10(settling.final / (emf / 2))
        print(f"wakeup: wake {number} from {edge * 1e9:.2f} ns to {stop * 1e9:.2f} ns settles in {settling.time_ns:.2f} ns")
        results.append((settling.time_ns, gain))
    return results


def main():
    parser = argparse.ArgumentParser(description="wake-up time and gain from the wakeup bench's waveform")
    parser.add_argument("--file", default="wakeup.txt")
    parser.add_argument("--output", default="vod", help="differential output vector")
    parser.add_argument("--emf", default="vemf", help="differential source EMF vector")
    parser.add_argument("--enable", default="en", help="the macro's EN pin")
    parser.add_argument("--freq", type=float, default=900e6)
    parser.add_argument("--tolerance", type=float, default=0.5, help="settling band, dB")
    parser.add_argument("--final-ns", type=float, default=20.0, help="span that sets the final amplitude")
    parser.add_argument("--shortest-ns", type=float, default=60.0, help="least data a wake may hold")
    args = parser.parse_args()

    try:
        path = bench_file(args.file)
        data = read_wrdata(path, [args.output, args.emf, args.enable])
        print(f"wakeup: {len(data['time'])} points from {path}")
        results = wakes(args, data)
    except MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1

    # report the worse wake, then each one
    print(f"t_wake_ns = {max(time_ns for time_ns, _ in results):.3f}")
    print(f"gain_db = {min(gain for _, gain in results):.4f}")
    for number, (time_ns, gain) in enumerate(results, 1):
        print(f"t_wake{number}_ns = {time_ns:.3f}")
        print(f"gain{number}_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
