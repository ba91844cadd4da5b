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

    # refuse a record that stops short of the transient
    if time[-1] < (args.record_ns - 1e-3) * 1e-9:
        raise MeasureError(
            f"the record ends at {time[-1] * 1e9:.3f} ns, before the transient's {args.record_ns:g} ns (truncated file)"
        )

    # find the enable edges at half the swing
    low, high = float(enable.min()), float(enable.max())
    if not high > low:
        raise MeasureError(f"{args.enable} never moves ({low:.4g} V throughout)")
    level = (low + high) / 2
    rises = crossings(time, enable, level, rising=True)
    falls = crossings(time, enable, level, rising=False)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges of {args.enable} through {level:.3f} V, two wakes needed")

    # settle each wake against its own flat final amplitude
    results = []
    for number, edge in enumerate(rises, 1):
        later = falls[falls > edge]
        stop = float(later[0]) if len(later) else float(time[-1])
        try:
            settling = settle(
                time,
                data[args.output],
                args.freq,
                edge,
                stop,
                tol_db=args.tolerance,
                limit=args.limit_ns * 1e-9,
                span=args.span_ns * 1e-9,
                flat_db=args.flat_db,
                block=args.block_ns * 1e-9,
            )
        except MeasureError as error:
            raise MeasureError(f"wake {number} at {edge * 1e9:.2f} ns: {error}") from None
        emf = abs(tone(time, data[args.emf], args.freq, settling.final_start, settling.final_stop))
        if not emf > 0:
            raise MeasureError(f"no source tone in {args.emf} during wake {number}")
        gain = 20 * math.log10(settling.final / (emf / 2))
        print(
            f"wakeup: wake {number} from {edge * 1e9:.2f} ns to {stop * 1e9:.2f} ns settles in {settling.time_ns:.2f} ns, "
            f"drifts {settling.drift_db:.2g} dB from {(settling.span_start - edge) * 1e9:.1f} ns on"
        )
        results.append((settling.time_ns, gain))
    return results


def main():
    parser = argparse.ArgumentParser(description="wake-up time and gain from the wakeup bench's waveform")
    parser.add_argument("--file", default="wakeup.txt")
    parser.add_argument("--output", default="vod", help="differential output vector")
    parser.add_argument("--emf", default="vemf", help="differential source EMF vector")
    parser.add_argument("--enable", default="en", help="the macro's EN pin")
    parser.add_argument("--freq", type=float, default=900e6, help="tone frequency, Hz")
    parser.add_argument("--tolerance", type=float, default=0.5, help="settling band, dB")
    parser.add_argument("--limit-ns", type=float, default=1000.0, help="wake-up limit, where the flat span begins")
    parser.add_argument("--span-ns", type=float, default=400.0, help="least flat span after the limit")
    parser.add_argument("--flat-db", type=float, default=0.05, help="largest drift of block means over the span")
    parser.add_argument("--block-ns", type=float, default=20.0, help="block length, also the final amplitude's span")
    parser.add_argument("--record-ns", type=float, default=3000.0, help="where the bench's transient stops")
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
