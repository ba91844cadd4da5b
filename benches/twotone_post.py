#!/usr/bin/env python3
"""Two-tone IIP3 of the twotone bench"""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tinsel.measure import MeasureError, bench_file, iip3_dbm, read_wrdata


def main():
    parser = argparse.ArgumentParser(description="IIP3 from the twotone bench's waveform")
    parser.add_argument("--file", default="twotone.txt")
    parser.add_argument("--output", default="vod", help="differential output vector")
    parser.add_argument("--f1", type=float, default=880e6)
    parser.add_argument("--f2", type=float, default=920e6)
    parser.add_argument("--pin", type=float, default=-25.0, help="available power per tone, dBm")
    parser.add_argument("--start-ns", type=float, default=125.0, help="window start, whole periods of f2 - f1")
    parser.add_argument("--stop-ns", type=float, default=175.0)
    args = parser.parse_args()

    try:
        path = bench_file(args.file)
        data = read_wrdata(path, [args.output])
        print(f"twotone: {len(data['time'])} points of {args.output} from {path}")
        window = (args.start_ns * 1e-9, args.stop_ns * 1e-9)
        result = iip3_dbm(data["time"], data[args.output], args.f1, args.f2, args.pin, *window)
    except MeasureError as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1

    # report the counted tones in dBV (peak)
    print(f"iip3_dbm = {result.iip3_dbm:.4f}")
    print(f"fund_dbv = {20 * math.log10(result.fundamental):.4f}")
    print(f"im3_dbv = {20 * math.log10(result.intermod):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
