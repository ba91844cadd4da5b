#!/usr/bin/env python3
"""IIP3 gain over the grounded auxiliary on the flat drawn macro, a command bench

benches/dsgain.sp builds its copy with VBA on VSS from the macro's blocks, which a flat
extraction of the whole macro no longer has. This bench takes the flat lna_macro from the netlist
that signoff supplies, writes a second copy of it with its net vba joined to its VSS port (the
follower's output and both auxiliary gate feeds on VSS, the input network unchanged), puts that
copy into benches/dsgain.sp in place of the copy built from the blocks, runs the deck and prints
the figures of benches/dsgain_post.py. It exits non-zero when ngspice or the post script fails.
"""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tinsel import bench
from tinsel.loopgain import LoopError, subcircuit

DECK = ROOT / "benches" / "dsgain.sp"
LOAD = ROOT / "circuits" / "lna_load.spice"
FRONT = ROOT / "circuits" / "tinsel_front.spice"
POST = ["python3", str(ROOT / "benches" / "dsgain_post.py"), "--start-ns", "125", "--stop-ns", "175"]


class FlatError(Exception):
    pass


def grounded(netlist, net="vba"):
    """A copy of the flat lna_macro with one net joined to its VSS port."""
    ports, params, body = subcircuit(netlist, "lna_macro")
    ground = next((port for port in ports if port.lower() == "vss"), None)
    if ground is None:
        raise FlatError("the flat lna_macro has no VSS port")
    joined, lines = 0, []
    for line in body:
        fields = line.split()
        if fields and fields[0][0] not in "*.":
            for index, field in enumerate(fields[1:], 1):
                if "=" in field:
                    break
                if field.lower() == net:
                    fields[index] = ground
                    joined += 1
            line = " ".join(fields)
        lines.append(line)
    if not joined:
        raise FlatError(f"the flat lna_macro has no net {net}")
    header = " ".join([".subckt", "lna_macro_auxoff", *ports, *params])
    return "\n".join([header, *lines, ".ends lna_macro_auxoff"]) + "\n", joined


def deck(env):
    """benches/dsgain.sp with the flat grounded copy in place of the copy built from the blocks."""
    netlist = pathlib.Path(env["netlist"]).read_text()
    copy, joined = grounded(netlist)
    text = DECK.read_text()
    start = text.find(".subckt tinsel_front_auxoff")
    end = text.find(".ends tinsel_front_auxoff")
    if start < 0 or end < 0:
        raise FlatError(f"{DECK.name} has no subcircuit tinsel_front_auxoff")
    front = "\n".join(line for line in FRONT.read_text().splitlines() if not line.lower().startswith(".include"))
    auxoff = (".subckt tinsel_front_auxoff RFIP RFIN OUTP OUTN IBIAS EN VDD VSS\n"
              "XMACRO RFIP RFIN OUTP OUTN IBIAS EN VDD VSS lna_macro_auxoff\n"
              "XLD OUTP OUTN VDD VSS lna_load\n")
    text = text[:start] + auxoff + text[end:]
    includes = f".include {env['header']}\n.include {env['netlist']}\n.include {LOAD}\n{front}\n{copy}"
    lines = text.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include circuits/")]
    if len(body) != len(lines) - 2:
        raise FlatError(f"{DECK.name} does not include circuits/tinsel_front.spice once")
    fixture = f".include {ROOT / 'benches' / 'fixture.spice'}"
    body = [fixture if line.strip().lower() == ".include benches/fixture.spice" else line for line in body]
    return "\n".join([lines[0], includes, *body]) + "\n", joined


def main():
    try:
        env = bench.environment("dsgain_flat", FlatError)
        folder = pathlib.Path(env["folder"])
        bench.spiceinit(folder)
        text, joined = deck(env)
        print(f"dsgain_flat: corner {env['corner']}, vba joined to VSS at {joined} device terminals", flush=True)
        (folder / "dsgain.txt").unlink(missing_ok=True)
        bench.ngspice(folder, "dsgain_flat", text, FlatError)
    except (FlatError, LoopError, OSError) as error:
        print(f"dsgain_flat: {error}", file=sys.stderr)
        return 1
    result = subprocess.run(POST, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
