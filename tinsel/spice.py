"""Corner headers and ngspice runs for design sweeps"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tinsel_front.limits.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


class SpiceError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(name, mismatch=False):
    """Model, temperature and supply lines of one locked corner."""
    corner = corners()[name]
    suffix = "_mismatch" if mismatch else ""
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    process = corner["process"]
    lines = [
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/models/cornerRES.lib res_{res}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/models/cornerHBT.lib hbt_{hbt}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = MODELS / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    # let decks include circuits/ and benches/ by their project paths
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(lines) + "\n"


def run(deck, workdir, corner="tt", mismatch=False, seed=None):
    """Run a deck body (no title, no models) at a corner; return the log text."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    text = f"* {corner}\n" + header(corner, mismatch)
    if seed is not None:
        text += f".option seed={seed}\n"
    text += deck
    path = workdir / "run.sp"
    path.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (workdir / "run.log").write_text(log)
    # ngspice often exits 0 after a failed analysis, so read the log too
    failed = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or failed or "simulation(s) aborted" in log:
        raise SpiceError(f"ngspice failed in {workdir}: {(failed or ['exit code'])[0]}")
    return log


def main():
    parser = argparse.ArgumentParser(description="run a design deck at a locked corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    deck = pathlib.Path(args.deck)
    workdir = args.workdir or ROOT / "build" / "sweeps" / f"{deck.stem}.{args.corner}"
    body = deck.read_text().split("\n", 1)[1]
    print(run(body, workdir, args.corner))


if __name__ == "__main__":
    sys.exit(main())
