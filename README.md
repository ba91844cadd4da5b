# tinsel-front

tinsel-front is a differential 900 MHz low-noise amplifier hard macro on IHP SG13G2 for a
sub-GHz receiver. Each half is a common-source stage with rppd shunt feedback and a cascode,
loaded by a parallel LC tank. The transconductor is a main sg13_lv_nmos device in moderate
inversion paralleled by an auxiliary device biased in weak inversion, whose positive gm''
cancels the main device's negative gm'' (derivative superposition). The auxiliary gate is
AC-coupled from the main gate, so both gates see one RF voltage. Bias comes from one reference
current on IBIAS, and the macro sleeps between packets with EN low.

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the ports, operating conditions,
absolute maximum ratings, results at every corner and the main curves.

## Block diagram

```
 RFIP ──Cin──┬── main gate ──┬──────────┐                  ┌── lna_load (L, R, Ctune) ── VDD
             │               └─Cina── aux gate ── lna_gm ── lna_cascode ──┬── OUTP ── 200 fF
             └── Rf + Cf (lna_feedback) ──────────────────────────────────┘
 RFIN ── mirror image, to OUTN

 IBIAS ── lna_bias_main ──┬── VBM ──Rbm── main gates         EN ── lna_enable ── enable, enable_b, pre, pre_b
                          ├── VCAS ────── cascode gates                    │
                          └── lna_bias_aux ── VBA ──Rba── aux gates        lna_switch (pull-downs, pre charge legs)
```

The core (`lna_core`) contains lna_gm, lna_cascode, lna_feedback and lna_switch. The bias
blocks and the enable logic are drawn beside it, and `lna_macro` places the four drawn blocks
and wires them into the hard macro. The load tanks stay outside the macro: `tinsel_front` is
lna_macro with lna_load. The load coils are lumped models (an ideal 12 nH in series with
6.79 ohm, a Q of 10 at 900 MHz), which are the only ideal elements.

## Results

Every figure below comes from the macro with its core drawn and extracted: `lna_core` is
the Magic extraction of the drawn core (wiring capacitance, no wiring resistance) with its
fingers merged back into the schematic's instances (`make extract`), and lna_bias_main,
lna_bias_aux, lna_enable and lna_load are schematics. The figures are from one `.ci/run`
on a clean clone of commit f3f554f on this machine on 2026-12-23. The table was generated
by `python3 -m tinsel.table` from that run's `build/signoff/tinsel_front/spec/values.csv`,
and shows the worst mismatch sample where a row draws samples. signoff's report marks each
of these figures "met on the schematic" and its values.csv names their netlist "schematic",
although the run's `netlists/lna_core.spice`, which every bench of the run includes, is the
extracted core; the four other blocks have no layout. A blank cell is a
corner that the row does not judge. The corners are tt (1.2 V, 27 C), ss_cold and ss_hot
(1.08 V, -40 and 85 C, high passives) and ff_cold and ff_hot (1.32 V, -40 and 85 C, low
passives).

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Tone gain after wake-up, typical | at least 10 | dB | 17.03 |  |  |  |  |
| Tone gain after wake-up, every corner | at least 10 | dB | 17.03 | 16.54 | 15.42 | 17.6 | 16.76 |
| Voltage gain at 900 MHz, matched port to loaded output | at least 10 | dB | 17.62 | 17.37 | 16.33 | 17.87 | 17.09 |
| IIP3, tones at 880 and 920 MHz of -25 dBm each | at least -3 | dBm | 19.07 | 13.4 | 12.95 | 20.84 | 13.37 |
| IIP3 gain over the same netlist with auxiliary gates grounded | at least 6 | dB | 7.853 |  |  |  |  |
| Noise figure at 900 MHz from .noise | at most 5 | dB | 3.616 | 2.95 | 4.545 | 2.824 | 4.379 |
| Supply to differential output gain at 10 MHz, worst mismatch sample | at most -30 | dB | -64.61 (20 samples) | -62.55 (20 samples) | -65.66 (20 samples) | -63.57 (20 samples) | -67.41 (20 samples) |
| Supply to differential output gain at 100 MHz, worst mismatch sample | at most -30 | dB | -64.82 (20 samples) | -63.28 (20 samples) | -65.8 (20 samples) | -60.91 (20 samples) | -65.35 (20 samples) |
| Enable edge to gain within 0.5 dB of final | at most 1000 | ns | 422.2 | 522.2 | 511.1 | 324.4 | 330 |
| Supply current, enabled, no signal | at most 13 | mA | 11.28 |  |  |  |  |
| Supply current with enable low | at most 20 | uA |  |  |  |  | 1.522 |
| Least real part of the input impedance, differential and common mode, 1 MHz to 20 GHz | at least 0 | ohm | 0.7491 | 0.7064 | 0.6934 | 0.7925 | 0.7726 |
| Least real part of the output impedance, differential and common mode, 1 MHz to 20 GHz | at least 0 | ohm | 0.03263 | 0.0284 | 0.02943 | 0.03633 | 0.03657 |
| Output ringing 40 to 50 ns after an input or supply kick, against its first 10 ns | at most -20 | dB | -50.98 | -53.37 | -54.03 | -48.62 | -49.17 |
| Model IIP3 against transistor IIP3 | at most 2 | dB | 0.8685 |  |  |  |  |
| IIP3 at typical, stretch | at least 3 | dBm | 19.07 |  |  |  |  |
| Worst S11 from 850 to 950 MHz, stretch | at most -10 | dB | -10.07 | -6.402 | -5.57 | -10.42 | -10.53 |
| IIP3 on the worst of 10 mismatch samples | at least -3 | dBm | 16.87 (10 samples) | 10.42 (10 samples) | 11.99 (10 samples) | 15.97 (10 samples) | 12.94 (10 samples) |
| IIP3 gain over the grounded auxiliary at every corner, aim | at least 6 | dB | 7.853 | 5.188 | 5.195 | 7.378 | 2.181 |
| Model IIP3 against transistor IIP3 at every corner, aim | at most 1 | dB | 0.8685 | 1.215 | 0.9806 | 3.482 | 0.9856 |
| Phase margin of the auxiliary bias loop, Tian's loop gain at the follower gate | at least 45 | deg | 66.47 | 66.58 | 69.24 | 61.79 | 66.82 |

Every binding row is met on the extracted core at each of its corners, and the run ends in
SIGNOFF PASS. The margin of each binding row at its worst corner:

| Row | Worst corner | Margin |
|---|---|---|
| Noise figure | ss_hot | 0.46 dB (4.545 dB) |
| IIP3 gain over the grounded auxiliary | tt | 1.85 dB (7.853 dB) |
| Supply current, enabled | tt | 1.72 mA (11.28 mA) |
| Wake-up time | ss_cold | 478 ns (522.2 ns) |
| Tone gain after wake-up | ss_hot | 5.42 dB (15.42 dB) |
| Voltage gain at 900 MHz | ss_hot | 6.33 dB (16.33 dB) |
| IIP3 | ss_hot | 15.95 dB (12.95 dBm) |
| IIP3 on the worst mismatch sample | ss_cold | 13.42 dB (10.42 dBm) |
| Supply rejection at 10 MHz, worst sample | ss_cold | 32.55 dB (-62.55 dB) |
| Supply rejection at 100 MHz, worst sample | ff_cold | 30.91 dB (-60.91 dB) |
| Supply current asleep | ff_hot | 18.48 uA (1.522 uA) |
| Least real part of the input impedance | ss_hot | 0.69 ohm |
| Least real part of the output impedance | ss_cold | 0.028 ohm |
| Ringing after a kick | ff_cold | 28.62 dB (-48.62 dB) |
| Model against transistors | tt | 1.13 dB (0.87 dB) |
| Phase margin of the auxiliary bias loop | ff_cold | 16.79 deg (61.79 deg) |

The model's agreement
comes from the model bench, which fits the Verilog-A model at each corner and runs it beside the
transistors. The S11 stretch row is missed at ss_cold and ss_hot, worst -5.57 dB at ss_hot;
three attempts are recorded in `doc/failures.rst`. The project's own aim rows are missed at
some corners: the IIP3 gain over the grounded auxiliary reaches 6 dB at tt and ff_cold only
(2.18 dB at ff_hot), and the model's agreement reaches 1 dB at tt, ss_hot and ff_hot (3.48 dB
at ff_cold). `signoff/pending` lists these, the noise figure's margin over the conditions of use
(next section), and two aims of the design review that are not reached: the auxiliary bias at
ss_cold sits 37 mV above the window's narrow peak, and M1's drain margin at ss_cold under the
tones is 138 mV against 150 mV. It also lists every row, block and review finding of the drawn
macro, which is not built yet.

On the finger-by-finger extraction, which the sign-off does not run, the IIP3 gain over the
grounded auxiliary at tt is 6.52 dB and the noise figure at ss_hot 4.58 dB (`make fingers`,
`doc/fingers.rst`).

## Conditions of use

The kit's MOS, rppd and cap_cmim corners vary apart, so any mix of them at any supply from 1.08
to 1.32 V and any temperature from -40 to 85 C is a legal condition of use. `make crossings`
runs ac, noise, twotone and loop_aux on the extracted core at all 48 points of that grid (MOS
ss, tt and ff, each passive at its low and high corner, both supply ends and both temperature
ends), and `doc/crossings.rst` holds every point. The worst point of each figure, from the run
on commit 982a7fa:

| Figure | Limit | Worst condition | Value | Margin |
|---|---|---|---|---|
| Gain | at least 10 dB | ss, low rppd, high cap_cmim, 1.08 V, 85 C | 15.24 dB | 5.24 dB |
| Noise figure | at most 5 dB | ss, low rppd, low cap_cmim, 1.08 V, 85 C | 4.88 dB | 0.12 dB |
| IIP3 | at least -3 dBm | ff, high rppd, high cap_cmim, 1.08 V, 85 C | 10.59 dBm | 13.59 dB |
| Phase margin of the auxiliary bias loop | at least 45 deg | ff, high rppd, low cap_cmim, 1.32 V, -40 C | 59.74 deg | 14.74 deg |

Those four conditions are the corners of `signoff/crossings.toml`, which `make check` runs with
binding rows on gain, IIP3, noise figure and phase margin at each. In the clean-clone `.ci/run`
of commit f3f554f it read:

| Condition | Gain (dB) | IIP3 (dBm) | NF (dB) | PM (deg) |
|---|---|---|---|---|
| ss_rlow_clow_1v08_hot (least noise margin) | 16.28 | 13.70 | 4.881 | 68.06 |
| ss_rlow_chigh_1v08_hot (least gain) | 15.24 | 13.96 | 4.850 | 69.68 |
| ff_rhigh_chigh_1v08_hot (least IIP3) | 17.01 | 10.59 | 4.193 | 68.76 |
| ff_rhigh_clow_1v32_cold (least phase margin) | 19.23 | 20.55 | 2.618 | 59.74 |

The noise figure holds the specification's 5 dB at every point of the grid, but by 0.12 dB at
its worst point and 0.15 dB at the next, against the 0.3 dB of margin aimed for; counting the
input wiring's 0.77 and 0.83 ohm, which the extraction does not see and which add about
0.02 dB, the margin is about 0.10 dB, and 0.065 dB on the finger-by-finger netlist (4.915 dB).
The lever was chosen from one sweep of the noise figure at the worst point against the IIP3 gain
at tt on both netlists (`make levers`, `doc/levers.rst`): every lever that lowers the noise
figure further fails the IIP3 gain finger by finger, leaves it under its 6.5 dB aim, or leaves
the wake at ss_cold unsettled at 1 us. The miss of the aim stays in `signoff/pending` with the
attempts in `doc/failures.rst`.

### The auxiliary bias loop

lna_bias_aux sets VBA through a feedback loop whose dominant pole is the 2 pF on node w.
`benches/loop_aux.sp` breaks it at the gate of the follower that drives VBA, the one node that
every path of the loop passes through, with Tian's voltage and current injections, so both
sides keep their loading, and the rest of the macro awake at its operating point. The row
loop_aux_pm (the project's own, at least 45 degrees) read in the clean-clone `.ci/run` of commit
f3f554f:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Phase margin (deg) | 66.47 | 66.58 | 69.24 | 61.79 | 66.82 |
| Unity-gain frequency (MHz) | 17.20 | 19.20 | 11.51 | 27.99 | 15.58 |

The least margin of the grid, 59.74 degrees at ff with high rppd and low cap_cmim at 1.32 V and
-40 C, is the last corner of `signoff/crossings.toml`. The kick row reads the ringing 40 to
50 ns after a kick and cannot see a loop that rings at a few MHz. The loop's settling is covered
by the wakeup bench at every corner, which fails a wake whose output envelope, read as means of
20 ns blocks over at least 400 ns after the specification's 1 us, still drifts by more than
0.05 dB, and by this phase-margin row.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIP, RFIN | input | 100 ohm differential RF port, AC-coupled inside the macro |
| OUTP, OUTN | output | Differential output into the mixer's 200 fF per side, DC level near VDD |
| IBIAS | input | 100 uA reference sourced into the pin from VDD, cut off by a footer while EN is low |
| EN | input | Enable, CMOS level on VDD, high is on |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Blocks

| Block | File | Contents |
|---|---|---|
| lna_gm | `circuits/lna_gm.spice` | Main M1 (6 units of 11.48 um, L 0.13 um) and auxiliary M1a (4 units of 36 um, L 0.25 um) per side |
| lna_cascode | `circuits/lna_cascode.spice` | Cascode M2, 480 um per side, gates at VCAS |
| lna_feedback | `circuits/lna_feedback.spice` | Cin (two 8 pF units a side), Rf with Cf, Cina from the main gate to the auxiliary gate, gate feeds Rbm and Rba |
| lna_switch | `circuits/lna_switch.spice` | Pull-downs on VBM, VCAS, VBA and the gates while asleep, PMOS charge legs into VBM and VCAS during pre |
| lna_core | `circuits/lna_core.spice` | The four blocks above |
| lna_bias_main | `circuits/lna_bias_main.spice` | Cascoded reference mirror, 1:12 cascoded replica of one half at 419 uA that makes VBM, replica branch that makes VCAS, footers on enable |
| lna_bias_aux | `circuits/lna_bias_aux.spice` | Tap of the main density mirrored into a cascoded replica of one M1a unit, which makes VBA through a follower; a feedback loop with its dominant pole on node w |
| lna_enable | `circuits/lna_enable.spice` | EN buffers and the one-shot that makes pre on each rising edge, reset while EN is low |
| lna_load | `circuits/lna_load.spice` | Lumped coil and cap_cmim tuning capacitor per side |
| lna_macro | `circuits/lna_macro.spice` | The drawn hard macro: lna_core, both bias blocks and lna_enable |
| tinsel_front | `circuits/tinsel_front.spice` | lna_macro with lna_load, as every bench instantiates it |

Every size has its reason beside the device. `make sizes` prints the operating point behind
each transconductor, cascode and replica size from the gm/ID tables that `make tables` builds
from ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos.

## The drawn core

![Layout of lna_core](doc/lna_core_layout.png)

`layout/lna_core.py` draws `lna_core` with gdstk, taking each device from the kit's KLayout
PCells (`layout/pcells.py`, run once per build under `$PYTHON_EXE`), and `make layout`
writes `build/gds/lna_core.gds` (346.6 by 210.7 um), which is not committed. M1 and M1a of
both halves sit in one common-centroid row with a dummy M1a unit at each end, and each unit
has a cascode unit of its own half directly above it. The feedback network (Cin, Rf, Cf,
Cina, Rbm, Rba) is mirrored about the centre line, with the two Cin units of each half stacked
over each other because one MIM device may not pass 5625 um2, the power-down switches sit at the top
edge, substrate taps line the source return under the array and the switch row, and every
port is labelled on metal in the top cell. `make layout-png` draws the picture above.

The extraction is capacitance only. The layout script works out the series resistance of
the input paths, the source return and the drain nets from the drawn geometry on every
build and stops when one passes its limit (`doc/wiring.rst`): 0.77 and 0.83 ohm from RFIP
and RFIN to the main gates (limit 1 ohm), 0.040 ohm on the common source return (limit
0.2 ohm) and 0.28 ohm on each drain net (limit 0.3 ohm).

`make extract` runs `signoff extract` (Magic) on the GDS, which writes each of the 345
fingers as a device of its own, and `layout/merge_fingers.py` merges them back into the 51
devices of the schematic's finger counts. The sign-off runs the merged netlist. The kit's
model gives eight single fingers more gate-drain capacitance than one device of eight
fingers with the same junction areas, because its card divides the outer fringe capacitance
by the finger count; the merged netlist is the form the kit's model card expects of an
extractor. `make fingers` runs the same benches on both netlists (`doc/fingers.rst`).
drc, lvs and pex pass in `signoff run` of both configurations, and the planted layout fault
(the TopVia1 cuts between each Cina top plate and the main gate net left out,
`tests/faults/cina_ledge_no_topvia.patch`)
is caught by lvs.

`make klayout-lvs`, which `make check` runs, compares the same GDS with the kit's KLayout LVS
deck in strict port mode. Its reference netlist (`layout/klayout_lvs.py`) is the schematic
`circuits/lna_core.spice` flattened, with the NMOS and rppd bodies on the kit's substrate net and
the PMOS bodies on their n-well, plus the cells that the layout draws and the schematic leaves
out: 28 ptap1 and one ntap1 tap and the two dummy M1a units. A missing or extra tap or dummy, a
width that differs from the drawn one or an unlabelled port therefore shows as a mismatch. The
deck reports "Congratulations! Netlists match." on the core (7 s on one thread). signoff's lvs
(Magic and Netgen) remains the sign-off.

Timed runs at ss_cold, one thread each, with seven runs sharing the 8 cores (`make fingers` on
commit 982a7fa, `doc/fingers.csv`):

| Bench at ss_cold | Merged (s) | Finger by finger (s) |
|---|---|---|
| wakeup | 118 | 360 |
| twotone | 22 | 48 |
| dsgain | 32 | 116 |

Each is far under signoff's 30 minutes a run. On the first layout, with the former gear
10 ps two-tone deck, the finger-by-finger runs took 888, 507 and 1073 s, which is why the
sign-off runs the merged netlist.

## The drawn macro

![Layout of lna_macro](doc/lna_macro_layout.png)

`layout/lna_macro.py` reads the four drawn leaves (`layout/lna_core.py`, `lna_bias_main.py`,
`lna_bias_aux.py` and `lna_enable.py`, each a gdstk script of the kit's PCells) and assembles
`build/gds/lna_macro.gds`, 578.1 by 251.5 um (145,420 um2). The core sits on the right. The enable
logic, lna_bias_main and lna_bias_aux stand in a column on its left, top to bottom, with their
replicas at the side nearest the core's transconductor row. A channel between the column and the
core carries VBM, VCAS, VBA and the enable nets on Metal4. `make lef` writes the abstract
`build/lef/lna_macro.lef` (CLASS BLOCK, each pin on its own net's metal, every metal level
obstructed elsewhere), and `make macro-png` draws the picture above. Neither the GDS nor the
LEF is committed.

| Pin | Edge | Metal | Box (um) |
|---|---|---|---|
| RFIP | top | TopMetal2 | 361.72, 248.54 to 371.72, 251.54 |
| RFIN | top | TopMetal2 | 437.92, 248.54 to 447.92, 251.54 |
| OUTP | bottom | Metal4 | 290.82, 0 to 296.82, 3 |
| OUTN | bottom | Metal4 | 512.82, 0 to 518.82, 3 |
| VSS | bottom | TopMetal2 | 318.34, 0 to 491.30, 3 |
| IBIAS | left | Metal3 | 0, 124.68 to 3, 125.68 |
| EN | left | Metal3 | 0, 211.98 to 3, 212.98 |
| VDD | left | TopMetal2 | 0, 10 to 3, 90 |

The origin is the lower left corner. VSS is the core's source-return band continued in
TopMetal2 down to the bottom edge, and VDD a TopMetal2 strap up the left edge, so the SoC's grid
can land on both in top metal.

The leaves are drawn with the matching their circuits need. lna_bias_main draws the PMOS mirror
(MP0, MP1A to MP1D, MP2) in two rows of units, each row symmetric about its centre with dummies
at its ends, MI with MN and MIC with MNC as interdigitated pairs, and the replica M1r in M1's own
1.435 um fingers under M2r with a dummy on each side. lna_bias_aux draws the 10:4 mirror
(MPA0 and MPA1) interdigitated in 4 um fingers with dummies, the turning mirrors as pairs and
the replica in one M1a unit's own fingers under its cascode with dummies. lna_enable draws the
buffers and the one-shot with its bent delay rppd and cap_cmim.

| Block | Size (um) | Fingers merged | Row of its own configuration | Worst, margin |
|---|---|---|---|---|
| lna_core | 346.6 x 210.7 | 345 into 51 | core_gain (ac) | 16.33 dB at ss_hot, 6.33 dB |
| lna_bias_main | 185.5 x 74.7 | 298 into 20 | bias_main_nf (noise) | 4.407 dB at ss_hot, 0.59 dB |
| lna_bias_aux | 105.9 x 46.0 | 61 into 16 | bias_aux_ds_gain (dsgain, tt) | 8.29 dB, 2.29 dB |
| lna_enable | 81.2 x 56.6 | 26 into 26 | enable_wake (wakeup) | 511.1 ns at ss_cold, 489 ns |
| lna_macro (flat) | 578.1 x 251.5 | 730 into 112 | macro_function (wakeup) | 15.41 dB at ss_hot, 5.41 dB |

Each leaf's configuration judges its one row with the other blocks as schematics, and
`signoff/lna_macro.toml` judges the macro extracted flat, with the wiring between its blocks.
drc, lvs and pex pass on every leaf and on the macro, and lef on the macro. `make klayout-lvs`
matches every leaf and the macro with the kit's KLayout deck as well.

The replicas must sit where the core's sources sit: at tt the window of the IIP3 gain loses
1 dB for about 14 mV of auxiliary gate drive. Each bias block reaches the core's source-return
band on a TopMetal2 line of its own that carries only its bias current, and `make layout` works
out the drop from the band to each replica source from the drawn shapes and stops above 3 mV:
0.63 mV to M1r, 0.59 mV to the VCAS replica M1c and 0.08 mV to the M1a replica
(`doc/wiring.rst`). On the flat macro at tt (`make macro-compare`), the IIP3 is 19.09 dBm and the
IIP3 gain over the grounded auxiliary 7.90 dB, against 19.08 dBm and 7.86 dB with the four leaves
extracted one by one. `benches/dsgain_flat.py` makes the grounded copy from the flat netlist by
joining its net vba to VSS, because the flat macro has no blocks left to assemble it from.

One wakeup at ss_cold on the flat macro, one thread, with one other run beside it: 106 s on the
merged netlist and 716 s finger by finger, 523.3 against 530.0 ns and 16.53 against 16.17 dB
of tone gain (`signoff sim signoff/lna_macro.toml wakeup --corner ss_cold -j 1` on the tree
that became commit COMMIT_R23, and the same on a copy of the configuration without its
`extracted` key).

## Getting started

The machine needs ngspice 45 with the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 and the
`signoff` command, which is the project's sign-off tool. Only the last line of a whole
`signoff run`, `SIGNOFF PASS`, is signed off. Every other verdict (`SIGNOFF OPEN`,
`SIGNOFF FAIL`) means that something is still open, and `signoff/pending` lists what.

To simulate every bench at the typical corner and print its table:

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make typical
```

To run the tests as CI does (the measurement tests, then `signoff run` whole on every
configuration in `signoff/`):

```
bash .ci/run
```

`.ci/run` installs what it needs, calls `make check` and prints `signoff/pending`.
`make check` runs the measurement tests, builds and extracts the core (`make extract`), runs the
kit's KLayout LVS deck on it (`make klayout-lvs`), and
runs `signoff run` whole on every configuration in `signoff/` (`crossings`, `lna_core` and
`tinsel_front`). On this machine (8 cores) `.ci/run` on a clean clone of commit f3f554f, with an
empty HOME, took 303 s of wall time and 30 CPU-minutes (1792 s user and 24 s system, from the
shell's times), with nothing else running. A second clean-clone run, of commit e7878ab, which
changed only comments and records, took 312 s and 30 CPU-minutes (1762 s user and 24 s system)
and wrote the same values.csv for tinsel_front and for crossings.

Every target that simulates through the configuration builds the extracted core first. The main
job above, run exactly as printed on a fresh clone of commit f3f554f with an empty HOME, built
the venv, drew and extracted the core and printed every row at tt in 104 s; on the clean clone
of e7878ab, after its `.ci/run`, it took 108 s.

## Design sweeps and records

These are make targets whose results are committed in `doc/` with the command that made them.

| Target | Result | What it shows |
|---|---|---|
| `make curves` | `doc/curves.csv`, `doc/curves.png` | gm'' of M1, M1a and their sum against gate voltage, one half at tt |
| `make window` | `doc/window.csv`, `doc/window.png` | IIP3 against the auxiliary gate bias at fixed main bias at five corners, with the replica's VBA marked, on the schematic core |
| `make op` | `doc/op.rst`, `doc/op.csv` | Every bias node and the saturation margin of each device that must be saturated, five corners and ss_cold under tones, on the schematic core |
| `make crossings` | `doc/crossings.rst`, `doc/crossings.csv` | ac, noise, twotone and loop_aux on the extracted core at all 48 conditions of use: MOS ss, tt and ff, rppd and cap_cmim each low and high, 1.08 and 1.32 V, -40 and 85 C |
| `make fingers` | `doc/fingers.rst`, `doc/fingers.csv` | The same benches on the merged and the finger-by-finger extracted core, with run times |
| `make levers` | `doc/levers.rst`, `doc/levers.csv` | Noise figure at the worst condition of use against the IIP3 gain over the grounded auxiliary at tt, on both netlists, with current and wake, for the chosen design and each lever, every variant drawn and extracted in its own copy |
| `make layout` | `build/gds/lna_core.gds`, printed | The drawn core, with the series resistance of its inputs, source return and drains (`doc/wiring.rst`) |
| `make layout-png` | `doc/lna_core_layout.png` | Picture of the drawn core |
| `make residue` | printed | DC gm'' of main plus auxiliary on the real bias blocks, 20 mismatch samples a corner |
| `make sizes` | printed | Operating point behind each size, from the gm/ID tables (`make tables`) |
| `make datasheet-curves` | `doc/datasheet/` | Gain, S11, noise figure and supply rejection against frequency at five corners, the wake-up waveform at tt, and the largest input power within the kit's voltage rating at ff_cold and tt, on the extracted core |
| `make model-sweeps` | `doc/model_power.csv`, `doc/model_vba.csv` and their plots | The model against the transistors over tone power from -40 to -10 dBm and over VBA, at tt, ss_cold and ff_cold |
| `make fault-model` | printed | The model bench and the IIP3 gain over the grounded auxiliary at tt, on the tree and on a copy with the planted auxiliary bias fault |
| `make klayout-lvs` | printed | The kit's KLayout LVS deck on the drawn core |

On the schematic core (`make window` on commit 982a7fa), the IIP3 peaks at VBA 0.28 V at tt
(19.7 dBm against 11.4 dBm with the auxiliary grounded), 0.35 V at ss_cold, 0.28 V at ss_hot,
0.25 V at ff_cold and 0.18 V at ff_hot. lna_bias_aux gives 0.282, 0.387, 0.287, 0.288 and
0.192 V there, so VBA lands within 15 mV of the peak at tt, ss_hot and ff_hot. At ff_cold the
window has a second peak at 0.29 V (20.7 dBm), and VBA sits on it at 20.4 dBm. At ss_cold the
peak at 0.35 V is a narrow null of IM3 (22.3 dBm, under 16 dBm 10 mV either side), and VBA sits
37 mV above it at 12.8 dBm, below a broad second hump at 0.43 V (14.4 dBm).

## The model

`model/lna_ds.va` is a Verilog-A model of both halves for OpenVAF. M1, M1a and the cascode
are Taylor series about their bias in the voltages on their terminals, up to the third order
with the fourth and fifth in the gate or output voltage, each gate has its capacitance as a cubic
in its own voltage, and a first-order start-up after EN scales the device currents. The model
takes the place of the transistors and bias blocks inside the schematic passive network with the
extracted wiring capacitance. The model bench (`model/fit.py`, a command bench of signoff) fits
the model at each corner from DC sweeps and 900 MHz capacitance runs of the extracted core's own
devices at the macro's operating point, then runs the model and the transistors in one two-tone
deck and prints the difference of their IIP3.

The series are fitted per device rather than to the core's output current, because at 900 MHz
the cascode node swings against the gates and M1a's gate charge is nonlinear, which a DC sweep of
the core cannot show (`doc/failures.rst`). At tt the model reads 18.21 dBm against 19.07 dBm on
the transistors, within the specification's 2 dB. The project's own aim of 1 dB at every corner
is met at tt, ss_hot and ff_hot and missed at ss_cold (1.22 dB) and ff_cold (3.48 dB, clean-clone
`.ci/run` of commit f3f554f), and the model is valid up to -20 dBm of tone power. The datasheet gives the table and the sweeps.

The planted fault `tests/faults/aux_tap_whole_finger.patch` makes lna_bias_aux tap a whole
finger of M1 instead of half a finger, which raises VBA from 0.282 to 0.318 V at tt. The IIP3
gain over the grounded auxiliary then falls from 7.85 to 4.13 dB, which signoff's fault check
catches. `make fault-model` runs the model bench on the same patched copy: the transistors'
IIP3 falls from 19.07 to 15.35 dBm and the model's, fitted at the new VBA, from 18.21 to
17.00 dBm (`make fault-model` on commit 982a7fa).

## Logic

The macro has no clock and no synthesised logic. Its only digital function is the EN buffer
and one-shot in lna_enable, which are transistors and are exercised by the wakeup bench at
every corner. An Icarus reset test and an OpenROAD flow would have nothing to act on, so
neither is run.

## Documents

- `doc/datasheet.rst` is the datasheet.
- `doc/design_review.rst` holds the review findings with their fixes and the rows that cover them.
- `doc/failures.rst` holds each design failure met so far, with its cause and fix.
- `doc/wiring.rst` works out the wiring resistance of the drawn core.
- `doc/crossings.rst` holds every condition of use of the grid, and `doc/levers.rst` the lever sweep behind the noise fix.
- `doc/twotone_numerics.rst` compares time steps and settling spans of the two-tone deck.
