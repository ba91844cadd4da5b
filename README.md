# tinsel-front

tinsel-front is a differential 900 MHz low-noise amplifier hard macro on IHP SG13G2 for a
sub-GHz receiver. Each half is a common-source stage with rppd shunt feedback and a cascode,
loaded by a parallel LC tank. The transconductor is a main sg13_lv_nmos device in moderate
inversion paralleled by an auxiliary device biased in weak inversion, whose positive gm''
cancels the main device's negative gm'' (derivative superposition). The auxiliary gate is
AC-coupled from the main gate, so both gates see one RF voltage. Bias comes from one reference
current on IBIAS, and the macro sleeps between packets with EN low.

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
blocks, the enable logic and the load tanks sit beside it. The load coils are lumped models
(an ideal 12 nH in series with 6.79 ohm, a Q of 10 at 900 MHz), which are the only ideal
elements in the macro.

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
| lna_gm | `circuits/lna_gm.spice` | Main M1 (6 units of 11.5 um, L 0.13 um) and auxiliary M1a (4 units of 36 um, L 0.25 um) per side |
| lna_cascode | `circuits/lna_cascode.spice` | Cascode M2, 480 um per side, gates at VCAS |
| lna_feedback | `circuits/lna_feedback.spice` | Cin, Rf with Cf, Cina from the main gate to the auxiliary gate, gate feeds Rbm and Rba |
| lna_switch | `circuits/lna_switch.spice` | Pull-downs on VBM, VCAS, VBA and the gates while asleep, PMOS charge legs during pre |
| lna_core | `circuits/lna_core.spice` | The four blocks above |
| lna_bias_main | `circuits/lna_bias_main.spice` | Reference diode, 1:12 cascoded replica of one half that makes VBM, replica branch that makes VCAS, footers on enable |
| lna_bias_aux | `circuits/lna_bias_aux.spice` | Tap of the main density mirrored into a cascoded replica of one M1a unit, which makes VBA |
| lna_enable | `circuits/lna_enable.spice` | EN buffers and the one-shot that makes pre on each rising edge, reset while EN is low |
| lna_load | `circuits/lna_load.spice` | Lumped coil and cap_cmim tuning capacitor per side |
| tinsel_front | `circuits/tinsel_front.spice` | The macro |

Every size has its reason beside the device. `make sizes` prints the operating point behind
each transconductor, cascode and replica size from the gm/ID tables that `make tables` builds
from ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos.

## Results

RESULTS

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
CI_TIME

## Design sweeps

These are make targets whose results are committed in `doc/` with the command that made them.

| Target | Result | What it shows |
|---|---|---|
| `make curves` | `doc/curves.csv`, `doc/curves.png` | gm'' of M1, M1a and their sum against gate voltage, one half at tt |
| `make window` | `doc/window.csv`, `doc/window.png` | IIP3 against the auxiliary gate bias at fixed main bias, at tt, ss_cold and ff_cold |
| `make residue` | printed | DC gm'' of main plus auxiliary on the real bias blocks, 20 mismatch samples a corner |
| `make sizes` | printed | Operating point behind each size, from the gm/ID tables (`make tables`) |

The window sweep peaks at VBA 0.28 V at tt (+18.3 dBm against +11.4 dBm with the auxiliary
grounded), 0.26 V at ff_cold and 0.38 V at ss_cold. lna_bias_aux gives 0.273 V, 0.282 V and
0.330 V there, so at ss_cold the auxiliary sits below its best drive and buys little, and the
IIP3 at ss_cold rests on the shunt feedback.

## Logic

The macro has no clock and no synthesised logic. Its only digital function is the EN buffer
and one-shot in lna_enable, which are transistors and are exercised by the wakeup bench at
every corner. An Icarus reset test and an OpenROAD flow would have nothing to act on, so
neither is run.

## Documents

- `doc/design_review.rst` holds the review findings with their fixes and the rows that cover them.
- `doc/failures.rst` holds each design failure met so far, with its cause and fix.
