"""Operating-point fallbacks in signoff's run logs"""

import argparse
import pathlib
import sys

FALLBACK = "Transient op started"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class LogError(RuntimeError):
    pass


def fallbacks(root, configs, benches, corners=CORNERS):
    """Runs among the named ones whose operating point fell back to a transient one."""
    root = pathlib.Path(root)
    found, missing = [], []
    for config in configs:
        for bench in benches:
            for corner in corners:
                log = root / config / "spec" / bench / corner / "run.log"
                try:
                    text = log.read_text(errors="replace")
                except OSError:
                    missing.append(str(log))
                    continue
                if FALLBACK in text:
                    found.append(str(log))
    if missing:
        raise LogError(f"{len(missing)} run logs missing, first {missing[0]}")
    return found


def main():
    parser = argparse.ArgumentParser(description="fail on any named run whose operating point fell back to a transient one")
    parser.add_argument("root", help="signoff's build folder, build/signoff")
    parser.add_argument("--config", action="append", required=True)
    parser.add_argument("--bench", action="append", required=True)
    args = parser.parse_args()
    count = len(args.config) * len(args.bench) * len(CORNERS)
    print(f"oplog: reading {count} run logs under {args.root}")
    try:
        found = fallbacks(args.root, args.config, args.bench)
    except LogError as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    for log in found:
        print(f"oplog: {FALLBACK}: {log}", file=sys.stderr)
    if found:
        print(f"oplog: {len(found)} of {count} runs fell back to a transient operating point", file=sys.stderr)
        return 1
    print(f"oplog: every one of {count} runs started from its DC operating point")
    return 0


if __name__ == "__main__":
    sys.exit(main())
