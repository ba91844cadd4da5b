tinsel-front
============

Differential 900 MHz low-noise amplifier, IHP SG13G2
----------------------------------------------------

tinsel-front is a hard macro that amplifies the 850 to 950 MHz band of a sub-GHz receiver from
a 100 ohm differential port into the gates of a mixer. Each half is a common-source stage with
rppd shunt feedback and a cascode, loaded by a parallel LC tank. The transconductor is a main
sg13_lv_nmos device in moderate inversion paralleled by an auxiliary device in weak inversion,
whose positive gm'' cancels the main device's negative gm'' (derivative superposition), so the
input intercept is high for the current drawn. The macro sleeps between packets with EN low and
wakes in under 530 ns at every corner.

Every figure in this datasheet comes from the macro with its four leaves (the core, both bias
generators and the enable logic) drawn and extracted (Magic, wiring capacitance, fingers merged
into the schematic's devices) and the load tanks as schematics, unless the text says otherwise.

Block diagram
-------------

::

   RFIP --Cin--+-- main gate --+-----------+                   +-- lna_load (L, R, Ctune) -- VDD
               |               +--Cina-- aux gate -- lna_gm -- lna_cascode --+-- OUTP -- mixer
               +-- Rf + Cf (lna_feedback) ------------------------------------+
   RFIN -- mirror image, to OUTN

   IBIAS -- lna_bias_main --+-- VBM --Rbm-- main gates        EN -- lna_enable -- enable, pre
                            +-- VCAS ------ cascode gates                |
                            +-- lna_bias_aux -- VBA --Rba-- aux gates    lna_switch (pull-downs while asleep)

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 28 58

   * - Block
     - File
     - Contents
   * - lna_gm
     - `circuits/lna_gm.spice`
     - Main M1 (6 units of 11.48 um, L 0.13 um) and auxiliary M1a (4 units of 36 um, L 0.25 um)
       per side
   * - lna_cascode
     - `circuits/lna_cascode.spice`
     - Cascode M2, 480 um per side, gates at VCAS
   * - lna_feedback
     - `circuits/lna_feedback.spice`
     - Cin (two 8 pF units a side), Rf with Cf, Cina from the main gate to the auxiliary gate,
       gate feeds Rbm and Rba
   * - lna_switch
     - `circuits/lna_switch.spice`
     - Pull-downs on VBM, VCAS, VBA and the gates while asleep, PMOS charge legs into VBM and
       VCAS during pre
   * - lna_core
     - `circuits/lna_core.spice`
     - The four blocks above
   * - lna_bias_main
     - `circuits/lna_bias_main.spice`
     - Cascoded reference mirror, 1:12 cascoded replica of one half at 419 uA that makes VBM,
       replica branch that makes VCAS, footers on enable
   * - lna_bias_aux
     - `circuits/lna_bias_aux.spice`
     - Tap of the main density mirrored into a cascoded replica of one M1a unit, which makes VBA
       through a follower, in a feedback loop with its dominant pole on node w
   * - lna_enable
     - `circuits/lna_enable.spice`
     - EN buffers and the one-shot that makes pre on each rising edge, reset while EN is low
   * - lna_load
     - `circuits/lna_load.spice`
     - Lumped coil and cap_cmim tuning capacitor per side
   * - lna_macro
     - `circuits/lna_macro.spice`
     - The drawn hard macro: lna_core, both bias blocks and lna_enable
   * - tinsel_front
     - `circuits/tinsel_front.spice`
     - lna_macro with lna_load, as every bench instantiates it

Every size has its reason beside the device in its circuit file. `make sizes` prints the
operating point behind each transconductor, cascode and replica size from the gm/ID tables that
`make tables` builds from ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos.

The macro has no clock and no synthesised logic. Its only digital function is the EN buffer and
one-shot in lna_enable, which are transistors drawn by `layout/lna_enable.py` and exercised by
the wakeup bench at every corner. An Icarus reset test and an OpenROAD flow would have nothing
to act on, so neither is run.

Ports
-----

=========  =========  =======================================================================
Port       Direction  Description
=========  =========  =======================================================================
RFIP RFIN  input      100 ohm differential RF port, AC-coupled inside the macro
OUTP OUTN  output     Differential output into the mixer's 200 fF a side, DC level near VDD
IBIAS      input      100 uA reference sourced into the pin from VDD, cut off while EN is low
EN         input      Enable, CMOS level on VDD, high is on
VDD VSS    supply     1.08 to 1.32 V
=========  =========  =======================================================================

Operating conditions
--------------------

================================  ==========================================================
Condition                         Range
================================  ==========================================================
Supply VDD                        1.08 to 1.32 V
Temperature                       -40 to 85 C
Reference current into IBIAS      100 uA from a PMOS mirror on VDD
Source                            100 ohm differential, AC-coupled, each side returned to
                                  VSS through 50 ohm (a 25 ohm common mode, as two 50 ohm
                                  ports or a balun with a grounded centre tap give)
Load                              200 fF a side (the mixer's gates)
Band                              850 to 950 MHz
================================  ==========================================================

Every run that drives or terminates the RF inputs uses this source, except the run of the least
real part of the input impedance, which drives current into the inputs with no source. With the
source's common mode open (a balun secondary with no centre tap) the cancellation fails, and the
IIP3 gain over the grounded auxiliary falls under 6 dB at tt. No bench of the project runs that
source.

The corners used throughout are tt (1.2 V, 27 C), ss_cold and ss_hot (slow devices, 1.08 V,
-40 and 85 C, high passives) and ff_cold and ff_hot (fast devices, 1.32 V, -40 and 85 C, low
passives).

Absolute maximum ratings
------------------------

The kit rates its thin-oxide devices for a gate-source voltage of at most 1.65 V (SG13G2 Process
Specification, Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS). The same 1.65 V was held against the
gate-drain, drain-source and gate-bulk voltage of every MOS device in the macro, which is
stricter than the 2.0 V drain-source breakdown that the same tables give. A single 900 MHz tone
was swept from -20 to +5 dBm in 2.5 dB steps over 300 ns of transient, the tone starting at full
amplitude (`make datasheet-curves`, `doc/datasheet/amax.csv`).

=====================  =============================  =========================================
Corner                 Largest input power in rating  Device that sets it
=====================  =============================  =========================================
ff_cold (1.32 V)       -5 dBm                         Cascode M2, drain to source, 1.81 V at -2.5 dBm
tt (1.2 V)             -2.5 dBm                       Cascode M2, drain to source, 1.68 V at 0 dBm
=====================  =============================  =========================================

Keep the available input power at or below -5 dBm. The cascode drains then stay within the
rating at both corners that were run. With the gate pairs alone held to 1.65 V the limit is 0 dBm
at ff_cold. The ss corners, ff_hot and the macro asleep were not swept.

.. image:: datasheet/amax.png
   :width: 640

Electrical characteristics
--------------------------

.. include:: datasheet/results.rst

The table is generated by `python3 -m records.table --rst` from the values of one `.ci/run` on a
clean clone of commit d500052 on this machine on 2026-12-24. A blank cell is a corner that the
row does not judge. Rows that draw mismatch samples show the worst sample. The model's row at tt is the specification's, and the rows marked "aim" are the
project's own and gate nothing.

Every binding row is met, and the run ends in SIGNOFF PASS. The S11 stretch row is missed at
ss_cold and ss_hot, worst -5.57 dB at ss_hot, and three attempts at it are recorded in
`doc/failures.rst` (S11 from 850 to 950 MHz at the passive corners). Two aim rows are missed at
some corners. The IIP3 gain over the grounded auxiliary reaches 6 dB at tt and ff_cold only
(2.18 dB at ff_hot, cause and attempts in `doc/cancellation.rst`), and the model's agreement
reaches 1 dB at tt, ss_hot and ff_hot only, as the model section below gives. `signoff/pending`
lists these misses, the project's aims of +14 dBm of IIP3 at every corner and +12 dBm on the worst
mismatch sample, the noise figure's margin over the conditions of use (`doc/crossings.rst`), and
the aims of the design review that are not reached: the replica's VBA within the budget of the
null at every corner (it sits 37 mV above the lower null at ss_cold, and ss_hot and ff_hot have
no null), and M1's drain margin at ss_cold under the tones, 138 mV against 150 mV.

Typical curves
--------------

The curves below come from `make datasheet-curves` on the tree of commit e0e6261, with the four
leaves drawn and extracted.

Gain and input match
~~~~~~~~~~~~~~~~~~~~

.. image:: datasheet/gain_s11.png
   :width: 640

Voltage gain from the matched port to the loaded output, and S11, at the five corners
(`make datasheet-curves`). At tt the gain is 17.6 dB at 900 MHz, it peaks at 866 MHz with a
-1 dB band from 780 to 961 MHz, and S11 is -16.5 dB at 900 MHz. The tank is tuned below the band
on purpose (it raises the IIP3 gain over the grounded auxiliary, `doc/levers.rst`). S11 is worst
at ss_hot (-8.1 dB at 900 MHz), where the tank and the input match move apart; the worst across
the band at each corner is in the table above.

Noise figure
~~~~~~~~~~~~

.. image:: datasheet/noise.png
   :width: 640

Noise figure from .noise at the five corners (`make datasheet-curves`): 3.61 dB at 900 MHz at tt,
4.54 dB at ss_hot. The kit's MOS, rppd and cap_cmim corners vary apart, and over the whole grid of
conditions of use (each of them at both ends, 1.08 and 1.32 V, -40 and 85 C) the noise figure is
worst at slow transistors, low rppd and cap_cmim, 1.08 V and 85 C: 4.88 dB, 0.12 dB inside the
specification's 5 dB (`make crossings`, `doc/crossings.rst`). The 0.77 and 0.83 ohm of input
wiring, which the extraction does not see, add about 0.02 dB to it.

Intermodulation against tone power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_power.png
   :width: 640

Two tones at 880 and 920 MHz, swept from -40 to -10 dBm of available power a tone, on the
transistors and on the model in one deck (`make model-sweeps`, `doc/model_power.csv`). IM3 rises
with a slope of 3 up to -20 dBm, so the IIP3 is flat there (18.2 to 19.2 dBm at tt). Above
-20 dBm the fifth-order term takes over: the intercept read at -15 dBm is 12.5 dBm and at -10 dBm
4.0 dBm at tt. Quote the IIP3 with the power it was read at. The specification's figure is read
at -25 dBm.

IIP3 against auxiliary bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: model_vba.png
   :width: 640

IIP3 with VBA forced, on the transistors and on the model refitted at each VBA, at tt, ss_cold
and ff_cold (`make model-sweeps`, `doc/model_vba.csv`). The star marks the VBA that lna_bias_aux
sets. The same sweep on the schematic core at all five corners is `doc/window.png`
(`make window`).

On the schematic blocks (`make window` on commit 2909da4, steps of 5 mV within 20 mV of the best
point), the IIP3 gain over the grounded auxiliary holds 6 dB for VBA from 0.245 to 0.302 V at tt,
0.338 to 0.362 V at ss_cold, and 0.237 to 0.262 V and 0.278 to 0.303 V at ff_cold. At ss_hot and
ff_hot no VBA holds it: the best points are 13.96 dBm at 0.285 V and 13.69 dBm at 0.180 V, 5.97
and 2.48 dB over the grounded auxiliary. lna_bias_aux gives 0.282, 0.387, 0.287, 0.287 and
0.192 V, inside the range at tt and ff_cold and 25 mV above it at ss_cold.
doc/cancellation.rst gives the cause and the design attempts.

Transconductor gm''
~~~~~~~~~~~~~~~~~~~

.. image:: curves.png
   :width: 640

gm'' of M1, M1a and their sum against gate voltage, one half at each corner, from DC sweeps of the
schematic devices about the biases of the operating-point record (`make curves`). At every
corner VBA puts M1a within 11 mV of its own gm'' peak, which falls from 1.13 to 1.17 A/V3 at
-40 C to 0.49 and 0.50 A/V3 at 85 C. The DC sum is over-cancelled at the bias, yet the macro's
IIP3 peaks there at tt, because the cascode node adds third-order current of the main
device's sign.

Wake-up
~~~~~~~

.. image:: datasheet/wakeup.png
   :width: 640

EN and the envelope of the differential output under a 900 MHz tone at tt (`make
datasheet-curves`). The tone gain is within 0.5 dB of its final value 422 ns after EN rises.

Supply rejection
~~~~~~~~~~~~~~~~

.. image:: datasheet/supply.png
   :width: 640

Gain from VDD to the differential output at the five corners, without mismatch (`make
datasheet-curves`): -77.1 dB at 10 MHz and -72.3 dB at 100 MHz at tt. A symmetric netlist
rejects the supply far better than a real one, so the specification's row is judged on 20
mismatch samples, whose worst is in the table above.

Layout
~~~~~~

.. image:: lna_macro_layout.png
   :width: 640

The hard macro, 578.1 by 251.5 um with its origin at the lower left corner (`make macro-png`).
The core sits on the right, and the enable logic, the main bias generator and the auxiliary bias
generator stand in a column on its left, top to bottom. `make lef` writes its LEF abstract
(CLASS BLOCK). The pins lie on the boundary:

=====  ======  =========  ==============================
Pin    Edge    Metal      Box (um)
=====  ======  =========  ==============================
RFIP   top     TopMetal2  361.72, 248.54 to 371.72, 251.54
RFIN   top     TopMetal2  437.92, 248.54 to 447.92, 251.54
OUTP   bottom  Metal4     290.82, 0 to 296.82, 3
OUTN   bottom  Metal4     512.82, 0 to 518.82, 3
VSS    bottom  TopMetal2  318.34, 0 to 491.30, 3
IBIAS  left    Metal3     0, 124.68 to 3, 125.68
EN     left    Metal3     0, 211.98 to 3, 212.98
VDD    left    TopMetal2  0, 10 to 3, 90
=====  ======  =========  ==============================

VSS is the core's source-return band continued in TopMetal2 to the bottom edge, and VDD a
TopMetal2 strap up the left edge. Each bias generator reaches the band on a line of its own, and
the drop from the band to each replica source is at most 0.63 mV (`doc/wiring.rst`). On the macro
extracted flat, the tone gain after wake-up is at least 15.41 dB (ss_hot, signoff/lna_macro.toml
in the same `.ci/run`), and at tt the IIP3 is 19.09 dBm and the IIP3 gain over the grounded
auxiliary 7.90 dB (`make macro-compare` on the tree of commit 57d0ba6).

.. image:: lna_core_layout.png
   :width: 640

The drawn core, 346.6 by 210.7 um (`make layout-png`). M1 and M1a of both halves share one
common-centroid row with a dummy at each end, each unit has its cascode above it, and the
feedback network is mirrored about the centre line. The drawing of each leaf, the LVS runs, the
planted layout faults and the timed runs of the flat macro are in `doc/layout.rst`.

The Verilog-A model
-------------------

`model/lna_ds.va` models both halves for OpenVAF. Each half has Taylor series for M1 and M1a in
their own gate voltage and the cascode node voltage, a series for the cascode in the node and
output voltages, each gate's capacitance as a cubic in its voltage, and linear capacitance on
the cascode node and the output. The series are expanded about the bias up to the third order,
with fourth- and fifth-order terms in the gate or output voltage. A first-order start-up with
the macro's wake time constant scales the device currents after EN rises. The model sits in the
schematic passive network (lna_feedback, lna_load and the extracted wiring capacitance) in place
of the transistors and the bias blocks.

`model/fit.py` fits the model at one corner from DC sweeps and 900 MHz capacitance runs of the
extracted core's own devices at the operating point of the whole macro, and writes the model
card `lna_ds_fit.model` into its run folder. It then runs the model and the transistors in one
two-tone deck and prints the difference of their IIP3. The model bench, a command bench of
signoff, does this at every corner of `signoff run`. The series are fitted device by device
rather than to the core's output current, because at 900 MHz the cascode node swings against the
gates and M1a's gate charge is nonlinear, which a DC sweep of the whole core cannot show
(`doc/failures.rst`, Model IIP3 5 dB below the transistors).

=======  =====================  ================  ===============
Corner   Transistor IIP3 (dBm)  Model IIP3 (dBm)  Difference (dB)
=======  =====================  ================  ===============
tt       19.08                  18.26             0.82
ss_cold  13.45                  12.22             1.22
ss_hot   12.92                  13.90             0.97
ff_cold  20.88                  17.38             3.50
ff_hot   13.36                  14.34             0.98
=======  =====================  ================  ===============

The table comes from the model bench of the clean-clone `.ci/run` of commit d500052. The
specification allows 2 dB at tt. The project's own aim of 1 dB at every corner is met at tt,
ss_hot and ff_hot, and the model is weakest at ff_cold, where the transistors sit at the sharp peak of the
window. The model follows the transistors within 1.5 dB at tt and ss_cold from -40 to -20 dBm
of tone power and is not valid above, where its series are held at twice the range they were
fitted over. Use it for long linearity and wake-up records in that range, and check any figure
that matters on the transistors.

The planted fault `tests/faults/aux_tap_whole_finger.patch` makes lna_bias_aux tap a whole
finger of M1 instead of half a finger, in its schematic and its layout alike, which raises VBA
from 0.282 to 0.318 V at tt. The IIP3 gain over the grounded auxiliary then falls from 7.86 to
4.15 dB, which signoff's fault check catches. `make fault-model` runs the model bench on the same
patched copy, drawn and extracted again. The transistors' IIP3 falls from 19.08 to 15.37 dBm, and
the model's, fitted at the new VBA, from 18.26 to 17.01 dBm (`make fault-model` on the tree of
commit e0e6261, the same figures as on commit 57d0ba6).
