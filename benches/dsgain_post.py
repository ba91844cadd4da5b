#!/usr/bin/env python3
"""IIP3 gain of the auxiliary devices, dsgain bench"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tinsel.measure import MeasureError, bench_file, iip3_dbm, read_wrdata


def main():
    parser = argparse.ArgumentParser(description="IIP3 with and without the auxiliary gates from the dsgain bench")
    parser.add_argument("--file", default="dsgain.txt")
    parser.add_argument("--on", default="vod", help="output of the macro")
    parser.add_argument("--off", default="vod_off", help="output of the copy with the auxiliary gates grounded")
    parser.add_argument("--f1", type=float, default=880e6)
    parser.add_argument("--f2", type=float, default=920e6)
    parser.add_argument("--pin", type=float, default=-25.0, help="available power per tone, dBm")
    parser.add_argument("--start-ns", type=float, default=125.0, help="window start, whole periods of f2 - f1")
    parser.add_argument("--stop-ns", type=float, default=175.0)
    args = parser.parse_args()

    try:
        path = bench_file(args.file)
        data = read_wrdata(path, [args.on, args.off])
        print(f"dsgain: {len(data['time'])} points of {args.on} and {args.off} from {path}")
        window = (args.start_ns * 1e-9, args.stop_ns * 1e-9)
        on = iip3_dbm(data["time"], data[args.on], args.f1, args.f2, args.pin, *window)
        off = iip3_dbm(data["time"], data[args.off], args.f1, args.f2, args.pin, *window)
    except MeasureError as error:
        print(f"dsgain: {error}", file=sys.stderr)
        return 1

    print(f"iip3_on_dbm = {on.iip3_dbm:.4f}")
    print(f"iip3_off_dbm = {off.iip3_dbm:.4f}")
    print(f"ds_gain_db = {on.iip3_dbm - off.iip3_dbm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
