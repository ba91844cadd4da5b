#!/usr/bin/env python3
"""Residue post-processing"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from tinsel import measure


def main():
    parser = argparse.ArgumentParser(description="gm'' residue of main plus auxiliary")
    parser.add_argument("--file", default="residue.txt")
    parser.add_argument("--half-width-mv", type=float, default=30.0)
    args = parser.parse_args()

    try:
        path = measure.bench_file(args.file)
        print(f"reading {path}", file=sys.stderr)
        data = measure.read_wrdata(path, ["isum", "imain"], scale="v-sweep")
        result = measure.residue(data["v-sweep"], data["isum"], data["imain"], args.half_width_mv / 1000.0)
    except measure.MeasureError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1

    # report the figure and its parts
    print(f"gm3_main_ms_v2 = {result.gm3_main * 1e3:.6g}")
    print(f"gm3_sum_ms_v2 = {result.gm3_sum * 1e3:.6g}")
    print(f"residue_ratio = {result.ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
