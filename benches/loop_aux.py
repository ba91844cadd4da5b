#!/usr/bin/env python3
"""Loop gain and phase margin of the auxiliary bias loop (lna_bias_aux), a command bench

signoff runs this once per corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. The
bench takes lna_bias_aux from the netlist that signoff supplies (schematic now, extracted once the
block is drawn), moves the gate of its follower (the NMOS from vdd to vba whose gate is w,
whatever its name) onto a port of its own, puts that copy into lna_macro in place of XBA, fills
in benches/loop_aux.sp and runs it, and prints the phase margin of Tian's loop gain at its unity
crossing (pm_deg) and that crossing (ugf_mhz). Where |T| crosses unity more than once, pm_deg is
the least margin over all crossings and ugf_mhz the crossing that has it. It exits non-zero when
ngspice fails, when the data are garbled or cut short, and when no margin is decidable (T never
reaches unity, is still above it at the top of the sweep, crosses within a decade of the sweep's
ends, or is positive feedback at 1 kHz).
"""

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tinsel import bench
from tinsel.loopgain import LoopError, broken_cell, broken_macro, fill, margin_of_runs, voltage_loop_gain

TEMPLATE = ROOT / "benches" / "loop_aux.sp"
MACRO = ROOT / "circuits" / "lna_macro.spice"
FRONT = ROOT / "circuits" / "tinsel_front.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"

# 1 kHz to 10 GHz at 50 points a decade: the dominant pole on w sits near 100 kHz and the
# crossing near 30 MHz, each several decades inside
START, STOP, PER_DECADE = 1e3, 1e10, 50


def deck(env):
    """The filled deck and the name of the follower whose gate it breaks."""
    netlist = pathlib.Path(env["netlist"]).read_text()
    cell, name = broken_cell(netlist)
    text = fill(
        TEMPLATE.read_text(),
        {
            "HEADER": f".include {env['header']}\n.include {env['netlist']}",
            "FIXTURE": str(FIXTURE),
            "LOOP_CELL": cell,
            "MACRO": broken_macro(MACRO.read_text(), name="lna_macro", new_name="lna_macro_loop")
            + broken_macro(FRONT.read_text(), cell="lna_macro", new_cell="lna_macro_loop"),
            "SWEEP": f"dec {PER_DECADE} {START:g} {STOP:g}",
        },
    )
    return text, name


def ngspice(folder, text):
    """Run the deck in the folder and return its log; any error fails."""
    for stale in ("loop_v.txt", "loop_i.txt"):
        (folder / stale).unlink(missing_ok=True)
    return bench.ngspice(folder, "loop_aux", text, LoopError)


def main():
    parser = argparse.ArgumentParser(description="phase margin of the auxiliary bias loop")
    parser.parse_args()
    try:
        env = bench.environment("loop_aux", LoopError)
        folder = pathlib.Path(env["folder"])
        bench.spiceinit(folder)
        text, follower = deck(env)
        print(f"loop_aux: corner {env['corner']}, loop broken at the gate of {follower}", flush=True)
        log = ngspice(folder, text)
        w, vba = bench.printed(log, "v(loop_drv)", LoopError), bench.printed(log, "v(xdut.xmacro.vba)", LoopError)
        found, voltage_run, _, loop = margin_of_runs(folder / "loop_v.txt", folder / "loop_i.txt", START, STOP, PER_DECADE)
    except (LoopError, OSError, ValueError) as error:
        print(f"loop_aux: {error}", file=sys.stderr)
        return 1

    tv = voltage_loop_gain(voltage_run)
    print(f"loop_aux: operating point w {w:.4f} V, VBA {vba:.4f} V")
    print(f"loop_aux: T at {found.lf_freq:g} Hz is {found.lf_gain_db:.2f} dB at {found.lf_phase_deg:.2f} deg "
          f"(voltage injection alone: {20 * math.log10(abs(tv[0])):.2f} dB)")
    for crossing in found.crossings:
        kind = "falls" if crossing.falling else "rises"
        print(f"loop_aux: |T| {kind} through 1 at {crossing.freq / 1e6:.4g} MHz, phase {crossing.phase_deg:.2f} deg, "
              f"margin {crossing.margin_deg:.2f} deg")
    if len(found.crossings) > 1:
        print(f"loop_aux: {len(found.crossings)} crossings; pm_deg is the least margin over all of them")
    print(f"pm_deg = {found.pm_deg:.4f}")
    print(f"ugf_mhz = {found.ugf_hz / 1e6:.6g}")
    print(f"lf_gain_db = {found.lf_gain_db:.4f}")
    print(f"w_v = {w:.6f}")
    print(f"vba_v = {vba:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
