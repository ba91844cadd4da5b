Design failures
===============

Each entry is a failure met while the first cut was brought up at the typical corner, with its
cause and the fix that now stands in the circuits.

Auxiliary bought only 3 dB of IIP3
----------------------------------

With a 240 um cascode and its gate 1.035 V above VSS, the M1 drain sat at 0.40 V. The macro
reached +14.1 dBm with the auxiliary on and +11.2 dBm with VBA on VSS, so the IIP3 gain was
2.8 dB against the 6 dB the specification asks. Ideal-bias runs of the same core showed the
gain rising to 9 dB once the drain sat at 0.55 V and the cascode was widened, because M1 at
VGS 0.775 V is close to the edge of saturation and the second-order current then mixes back
through the drain. The cascode was widened to 480 um per side and the VCAS branch now holds
the drain near 0.5 V at tt.

VCAS branch out of headroom
---------------------------

With the PMOS mirror at 6 uA/um, MP2 entered triode with VCAS near 1.03 V and its current fell
to 84 uA, so the drain stayed at 0.46 V. The mirror now runs at 2 uA/um (48 um at L 0.5 um),
which leaves the branch its current with about 0.1 V across MP2.

Main current 15 % high
----------------------

The first replica M1r was one 1.44 um finger against M1 drawn in 2.875 um fingers. The
narrow-width difference put 5.5 mA in each half instead of 4.8 mA. M1 is now drawn in 1.435 um
fingers (11.48 um a unit of eight, on the 5 nm grid), within 0.2 % of the replica's 1.4375 um.

Window peak above the replica's VBA
-----------------------------------

The auxiliary replica at 10 uA gave VBA = 0.261 V, while the IIP3 gain of the whole macro
peaked near 0.275 V (the shunt feedback adds a third-order term from the second-order current,
so the best auxiliary strength lies past the DC gm'' null). The replica current was raised to
15 uA with a 10:3 PMOS mirror.

Main gm'' spread over mismatch
------------------------------

The residue bench showed the main gm'' spread from -580 to -343 mS/V2 over 20 mismatch
samples at tt, because VBM sits where gm'' is steep and the replica was a single 1.44 um finger.
The replica now has four fingers at 400 uA, which narrowed the spread to -504 to -381 mS/V2.

Enable pin shorted to its buffer
--------------------------------

The macro named the buffered enable net `en` beside its port `EN`. SPICE names are not case
sensitive, so the buffer's output drove its own input and latched high: with EN driven low the
macro stayed on at 11.5 mA. The internal nets are now `enable`, `enable_b`, `pre` and `pre_b`.

Gain peak at 968 MHz
--------------------

The 2 pF tuning capacitor left the tank resonant at 968 MHz with the 480 um cascode, which cost
S11 at the 850 MHz edge. The capacitor is now 2.36 pF, which puts the peak at 903 MHz at tt.

Noise figure at ff_hot
----------------------

With Rf at 293 ohm the noise figure was 4.44 dB at tt and 5.15 dB at ff_hot, where the gain is
lower and the devices are hot. Rf makes a third of the amplifier's own noise, so Rf was raised
to 400 ohm, which gave 3.91 dB at tt and 4.55 dB at ff_hot, with 16.6 dB of gain and the IIP3
gain over the grounded auxiliary at 7.2 dB.

Reference leg counted in the sleep current
------------------------------------------

The bench's IBIAS source first mirrored an ideal 100 uA through a PMOS diode on VDD, so the
diode's own 100 uA flowed from VDD whether the macro was awake or asleep, and the sleep bench
read about 100 uA of leakage that the macro does not draw. The diode was first moved onto a
fixed supply of its own, which held its gate still while VDD rippled or stepped, so the
supply and kick benches drove IBIAS harder than the SoC's generator would (-51 dB at 10 MHz
and -36 dB of ringing at ff_cold). The diode now sits on a controlled copy of VDD, so its gate
follows VDD and only the output PMOS draws from VDD. The supply row then reads -60 dB and the
kick row -46 dB at their worst corners (signoff sim of supply and kick at every row corner).

Noise figure at ss_hot
----------------------

The first whole signoff run gave 5.02 dB of noise figure at ss_hot with Rf at 400 ohm. The
same ss_hot deck, rerun with a noise summary per device, put two thirds of the amplifier's own
noise in M1, a quarter in Rf and 4 % in the load. The main current was also 11 % low there,
because the reference mirrors at L 0.5 um lost current through channel-length modulation as
VDD fell to 1.08 V. The reference mirrors were lengthened to L 1 um and Rf was raised to
450 ohm, which gave 4.81 dB at ss_hot and 6.9 dB of IIP3 gain over the grounded auxiliary at
tt in the whole signoff run of the fixed circuits. Two other fixes were simulated with
`signoff sim` and dropped. A wider M1 at the same current (8 or 9 units, every corner) cut the
noise figure at ss_hot to 4.43 or 4.21 dB, but the IIP3 gain at tt fell to 5.0 or 4.2 dB, and
the window sweep of the 8-unit variant at tt peaked only 4.9 dB above the grounded auxiliary,
because the main gm'' is small at the lower density and the auxiliary then buys little. Rf at
500 ohm (tt, ss_hot and ff_cold) gave 4.69 dB but only 6.1 dB of IIP3 gain.

VBA carried past its final value during pre
-------------------------------------------

A read of the bias nodes during the wake at tt, ss_cold and ff_hot showed VBA at 0.343 V
against its final 0.273 V at tt, with the auxiliary gates near 0.46 V. The main gates' rise
couples through Cina into the auxiliary gates and back through Rba into VBA, and the VBA
charge leg of lna_switch added to it, although the leg must stop before its node passes its
final value. The leg was removed, which left VBA 16 mV past its final value and cut the wake
at tt from 146 to 90 ns. The worst wake over the corners fell from 192 to 163 ns (signoff sim
of the wakeup bench at every corner).

Noise figure margin at ss_hot before drawing
--------------------------------------------

The schematic's worst noise figure, 4.81 dB at ss_hot, left 0.19 dB for the drawn core, whose
wiring adds capacitance and resistance at the input. Design runs of the noise, ac and dsgain
benches outside signoff (one deck each at ss_hot and tt on copies of the circuits) compared
four ways of lowering it. Seven M1 units instead of six (with M1a scaled to keep its ratio)
gave 4.36 dB but raised the supply current at tt to 13.2 mA and cut the IIP3 gain over the
grounded auxiliary to 3.7 dB, and a forced-VBA sweep of that variant at tt peaked at
+14.9 dBm, so the auxiliary could not win it back. Rf at 565 ohm (ss_hot, 513 ohm at tt) gave 4.59 dB
but 5.8 dB of IIP3 gain. Rbm at 4.8 kohm instead of 2.4 kohm gave 4.75 dB alone and left the
loop gain as it was. Rbm at 4.8 kohm with Rf at 508 ohm (ss_hot) gave 4.68 dB with 6.4 dB of
IIP3 gain at tt, and is the circuit now. The IIP3 gain falls as the loop gain rises, because
the feedback returns more of the second-order current to the gates, where it mixes into
third-order products that the auxiliary does not cancel.

S11 from 850 to 950 MHz at the passive corners (stretch)
--------------------------------------------------------

The input match follows the tank, because the shunt feedback reflects the load through the
loop gain. The cap_cmim corners move the tank by about 50 MHz (peak at 848 MHz at ss_hot and
951 MHz at ff_cold), and the slow transistors with high rppd raise the real part of the input
impedance to 144 to 206 ohm across the band at ss_hot. The worst S11 was -7.17 dB at ss_hot
with Rf at 442 ohm (tt), and -6.29 dB with Rf at 481 ohm and Rbm at 4.8 kohm, a step of the
noise-figure repair above. Three attempts were made on that circuit with design runs of the ac, noise and dsgain benches.

1. A 18 nH coil (Q of 10, 10.18 ohm) with a 1.49 pF tuning capacitor, which lowers the loaded
   Q of the tank because Rf then loads a larger parallel resistance. S11 improved to -8.02 dB
   at ss_hot and -14.2 dB at tt, with 1.0 dB more gain and a noise figure of 4.58 dB, but the
   IIP3 gain over the grounded auxiliary at tt fell to 4.1 dB, below the specification's
   6 dB.
2. The same coil with Rf back at 442 ohm (tt) to lower the loop gain. S11 reached -8.88 dB at
   ss_hot, the best of the three, but the noise figure rose to 4.71 dB and the IIP3 gain was
   4.6 dB.
3. A 2 kohm rppd across the two outputs to lower the tank's Q with the 12 nH coil. S11 was
   -6.45 dB at ss_hot and the noise figure 4.69 dB, because the lower gain raises the real
   part of the input impedance as much as the wider tank helps.

Each attempt that widened the match raised the loop gain or the noise figure past a binding
row, so the stretch row stays unmet with its figure from the signoff run.

Cascoded reference with no room at ff_hot
-----------------------------------------

The first cascoded reference mirror used MI and MN of 16 um at L 1 um under a 1.5 kohm level
resistor. At ff_hot MI had 2 mV and its cascode -51 mV of saturation margin (`make op`),
because the model's saturation voltage at L 1 um is about 0.2 V. MI and MN are now at
L 0.13 um, with 128 um cascodes in weak inversion and 1 kohm, which leaves 68 and 85 mV.

Auxiliary current sink on VBA
-----------------------------

The first re-plan of lna_bias_aux sank the mirrored replica current straight from VBA, which
left that device 9 mV from saturation at ff_hot, where VBA sits at 0.19 V. The sink now works
from node w, and a weak-inversion follower over an rppd tail makes VBA from w.

Window sweep across a circuit change
------------------------------------

The first five-corner window sweep read the circuits from the tree while Rf and Rbm were
changed, so its points mixed two circuits. It was discarded, and each sweep now runs on a copy
of the circuits and benches taken when it starts.

Drain wiring of the first drawn core
------------------------------------

The first layout ran the drain nets dp and dn along the gate band beside VCAS and the gate
tracks. Extraction put 382 and 517 fF of wiring on them, with 188 and 276 fF to VCAS and 58 and
82 fF to the main gates, and the two halves differed. The IIP3 gain over the grounded auxiliary
at tt fell from 7.3 dB on the schematic to 5.4 dB on the extracted core (signoff sim of the
dsgain bench), below the specification's 6 dB. Schematic runs with 450 fF added on each drain
lost 0.74 dB and with 280 fF on each main gate 0.25 dB. The drains were then taken out of the
band on thin straps, which cut each drain to 159 fF and every drain-to-gate coupling under
5 fF, and gave 6.8 dB.

Drain straps of 12 ohm
----------------------

The extraction is capacitance only, so the straps' resistance was worked out from the drawn
geometry instead: about 12 ohm from the farthest unit to the cascodes. Forced-VBA two-tone runs
at tt on the extracted core, with a resistor between the transconductor drains and the cascode
sources, gave an IIP3 gain over the grounded auxiliary of 6.90, 6.51, 6.03, 4.21 and 2.50 dB
for 0, 1, 2, 6 and 12 ohm. The drain carries the second-order current into the cascode's
1/gm, so its series resistance adds to the drain impedance that the cascode must hold low.
The cascodes were moved beside the units whose drain they take, and the layout script now
enforces a limit on the drain resistance.

Finger-by-finger extraction too slow for CI
-------------------------------------------

Magic writes each of the core's 569 fingers as its own device. On that netlist a two-tone run
at tt took 516 s against 150 s on the schematic, and the timed runs at ss_cold took 888 s
(wakeup), 507 s (twotone) and 1073 s (dsgain, over the 15 minutes allowed for one run). The
fingers are now merged back into devices of the schematic's finger counts (`make extract`),
which keeps the schematic's instances for the mismatch draws. The merged netlist is not the
same circuit to the model, though. In a test of one cascode half, the kit's model gave 309 fF
of drain capacitance finger by finger, 279 fF as the schematic's 16 instances and 213 fF as
one device with Magic's summed junction areas, so part of the model's capacitance goes with
the number of instances rather than with the drawn geometry. On the first layout at tt the tank peaked at 885 MHz finger by finger
and at 898 MHz merged, and the IIP3 read 15.8 and 16.9 dBm. The merged netlist is therefore
the optimistic one of the two, and doc/fingers.rst gives both where they were run.

The cause is in the kit's model card: the outer fringe capacitance per width of sg13_lv_nmos is
``cfrw = 2e-16 / ng`` (``sg13g2_moslv_parm.lib``), so one device of eight fingers carries the
fringe of a single finger, while eight single-finger devices carry it eight times. An AC run
(make fringe) of one M1a unit at 900 MHz gave 15.5 fF from drain to gate as one ng=8 device and
21.8 fF as eight fingers with the same junction areas; the drain-to-bulk part was 6.6 fF in
both. The card's own note says that an extractor that gives junction areas must give the finger
count too, so the merged netlist is the form the model expects. On the final layout the
finger-by-finger netlist gives 5.92 dB of IIP3 gain over the grounded auxiliary at tt against
7.05 dB merged (`make fingers`); retuning the tank so that its peak returns from 880 to 891 MHz
(Ctune 39.1 um on a side, one signoff sim of dsgain at tt) gave 5.84 dB, so the loss comes from
the added gate-drain capacitance of the transconductor and not from the tank. This miss stands
in ``signoff/pending``.

Model IIP3 5 dB below the transistors
-------------------------------------

The first model held one Taylor series of the output current per device against its own gate,
taken from DC sweeps of the extracted core at VBM and VBA through the cascode, with each gate
capacitance to VSS. At tt it read an IIP3 of 13.66 dBm against 18.71 dBm on the transistors
in the same two-tone deck (model bench at tt). Two things that a DC sweep of the core cannot
show were missing. The cascode node swings at RF against the gates (22.5 mV differential at
880 MHz against 27.0 mV at the main gates, from a probed transistor run), and the drain-gate
cross terms of M1 and M1a turn that swing into third-order current. The auxiliary gate charge
in weak inversion is itself nonlinear (its gate capacitance runs from 131 to 147 fF between
VBA - 20 mV and VBA + 20 mV at 900 MHz), and at 900 MHz, a fair part of M1a's transit
frequency, its second-order and third-order gate currents mix back.

A model with the cascode node and a two-drive series for M1, M1a and the cascode, fitted from
DC sweeps of the core's own extracted devices, read 15.60 dBm. Putting the real M1a back in
place of its series raised that to 18.52 dBm, which pointed at M1a's charge. With each gate's
capacitance as a cubic in its own voltage the model reads 17.78 dBm, 0.93 dB from the
transistors, which is the form in `model/lna_ds.va`. A version that also coupled each gate to
the cascode node through its measured gate-drain capacitance read 17.30 dBm and was not taken.

Model agreement at the corners
------------------------------

The model bench prints the agreement at every corner against the project's own aim of 1 dB.
The three forms above are the attempts, and the last misses the aim at every corner but tt:
1.30 dB at ss_cold, 1.02 dB at ss_hot, 3.49 dB at ff_cold and 1.01 dB at ff_hot (model bench in
the clean-clone .ci/run of commit 268add0). At ff_cold the transistors sit at the sharp
peak of the window (20.68 dBm), where a small error in the net third-order current moves the
figure most. The row stays in ``signoff/pending``.

Model cut off by its own range above -20 dBm
--------------------------------------------

The series are fitted over 50 mV of gate and cascode-node drive and 250 mV of output swing.
Held at those ranges, the output knee met the two-tone peaks at -20 dBm and read 12.48 dBm
against 18.09 dBm on the transistors (model sweeps at tt). Fitting over twice the range cost 3 dB
at -25 dBm, because the higher terms then pull on the derivatives at the bias. The model now
fits over the narrow range and holds each drive at twice that range.

Kick ringing read from a cut record
-----------------------------------

The kick post script counted 20 points in each window and took the peak-to-peak, so a record
cut inside the last late window passed and read the differential ringing at -93.13 dB instead
of -87.55 dB (the kick bench's own record at tt, cut at 745 ns). It now refuses data that end
before, or begin after, any window it reads.

KLayout LVS mismatch on the drawn core
--------------------------------------

The kit's KLayout LVS deck first found 40 nets unmatched. The port labels were drawn on the pin
purpose only, while the deck reads net names from the text purpose. The deck extracts the
substrate and well taps as devices and keeps the two shorted dummy M1a units, which the
schematic leaves out. M1 was drawn with 1.435 um fingers while the schematic asked for 11.5 um
a unit, which is off the 5 nm grid over eight fingers. The labels are now on both purposes, the
schematic gives M1 the drawn 11.48 um, and the reference netlist that `make klayout-lvs` writes
adds the taps and dummies that the layout draws (`layout/klayout_lvs.py`).

Noise figure over the conditions of use
---------------------------------------

The kit's MOS, rppd and cap_cmim corners are independent, and the whole grid of conditions of use
(MOS ss, tt and ff, each passive at bcs and wcs, 1.08 and 1.32 V, -40 and 85 C) on the extracted
core of the signed-off macro put the noise figure at 5.13 dB with slow transistors, low rppd, low
cap_cmim, 1.08 V and 85 C, and at 5.06 dB with high cap_cmim there (signoff sim of the noise bench
at each condition). Low rppd takes Rf from about 462 to 400 ohm, which lowers the loop gain and
raises the resistor's own noise, and at 1.08 V the main current was 8 % below its value at
1.32 V. A noise summary at the worst condition put 65 % of the amplifier's own noise in M1, 26 %
in Rf, 4 % in the coils, 2.5 % in M1a and under 1 % in Rbm.

Every lever that raises the loop gain lowers the noise figure and the IIP3 gain over the
grounded auxiliary at tt together, so the levers were compared in one sweep of both, on the
merged and on the finger-by-finger netlist (`make levers`, doc/levers.rst). Design runs on the
extracted core before that sweep gave these attempts at the worst condition, with the IIP3 gain
at tt on the merged netlist:

1. Main current 9 % higher (PMOS mirror diode 87.2 um): 5.03 dB, but 5.81 dB of IIP3 gain, and
   6.06 dB at best with the auxiliary mirror retuned.
2. Cin doubled to 16 pF with the auxiliary mirror retuned: 4.90 dB with 6.51 dB of IIP3 gain.
   With the tank left below the band as well (2.46 pF), the IIP3 gain returned to 7.39 dB.
3. Cin at 20 pF and Rbm at 9.6 kohm: 4.78 dB, but the wake at ss_cold no longer settled flat
   within 1 us, because Cin sits in the main gate's RC with Rbm. Cin at 20 pF alone (4.85 dB)
   still drifted 0.05 dB past its settling bound at both ss corners.

A cascode half as wide again (72 um units) gave 4.87 dB on the schematic core but cut the IIP3
gain at tt to 3.5 dB, because the lower cascode VGS moves the drain that the auxiliary replica
tracks, and it was not drawn. The circuit now has Cin at two 8 pF units a side, MI and MN at
18 um so that the reference source keeps its current at 1.08 V, a main current 4.6 % higher
and the tank tuned to about 865 MHz at tt. The worst point of the grid reads 4.88 dB and the
next 4.85 dB (`make crossings`), within the specification's 5 dB at every condition but 0.12 dB
short of the 0.3 dB of margin aimed for. Those two points stay listed in ``signoff/pending``.

The lever sweep around the chosen design (``make levers JOBS=5`` on commit 982a7fa,
doc/levers.rst) reads 4.881 dB merged and 4.915 dB finger by finger at the worst condition,
with 7.853 and 6.517 dB of IIP3 gain at tt. No variant reaches 4.7 dB. The four with a lower
noise figure each give up another figure: 440 uA into the main replica (4.834 dB) leaves 5.92 dB
of IIP3 gain finger by finger, Cin at 20 pF (4.852 dB) and Rbm at 9.6 kohm (4.848 dB) leave the
wake at ss_cold drifting past its flatness bound at 1 us, and a wider auxiliary mirror (4.861 dB)
leaves 6.24 dB finger by finger, under the 6.5 dB aim. Counting the 0.02 dB of input wiring, the
margins to 5 dB are about 0.10 dB merged and 0.065 dB finger by finger.

Cin over the kit's largest MIM device
-------------------------------------

The first drawn 16 pF Cin was one 103.2 um square, which the kit's DRC deck refused (MIM.g, at
most 5625 um2 a device). Cin is now two 73 um units a side, stacked over each other with both
plates joined, which also keeps the unit of the former layout.

Auxiliary bias loop at 42 degrees
---------------------------------

The loop-gain bench (loop_aux, Tian's injections at the follower's gate) gave 45.1 degrees of
phase margin at ff_cold and 42.3 degrees at ff, 1.32 V, -40 C with high rppd and low cap_cmim,
against the project's own 45 degrees. The dominant pole sits on w, whose capacitor was a 26 um
square of about 1 pF (its comment said 2 pF), and the second pole is VBA at 90 to 120 MHz, where
the follower drives the 0.5 pF decoupling and the auxiliary gate feeds. High rppd lowers the
follower's current and moves that pole down. The capacitor on w is now 2 pF, which gives
59.7 degrees at the same condition (make crossings) and moved the wake at ss_cold by 3 ns
(wakeup bench at ss_cold on both circuits).

Narrower Cin shorted the output to the source return
----------------------------------------------------

The first lever sweep drew the variants with Cin at 8 pF as two 51.6 um units a side, and both
failed lvs: outp and outn shorted to vss. The layout script placed Cf right after Cin, so a
narrower Cin pulled Cf inward, and with it the Rf and the output port stack under Cf's centre,
onto the source-return band, which spans 86.5 um either side of the centre line on Metal1 to
TopMetal2. Cin now keeps a slot of at least 73 um (``layout/lna_core.py``), so Cf and the
output port sit beyond the band whatever Cin's size; the chosen design's GDS is unchanged polygon
for polygon, and the rerun sweep drew and extracted all 12 variants (``make levers``).

A comment edit broke a planted fault
------------------------------------

Refreshing the operating-point figure in the first comment of lna_bias_aux (48.5 to 51.5 uA)
changed a context line of ``tests/faults/aux_tap_whole_finger.patch``, which then no longer
applied, so signoff's fault check would have failed on it. `make fault-model` showed it first
("1 out of 1 hunk FAILED"). The patch's context now carries the new comment, and every patch in
``tests/faults`` was applied with ``patch --dry-run`` after the last circuit edit.

The auxiliary bias left the window's peak at ss_cold
----------------------------------------------------

After the noise fix, `make window` on the schematic core puts the IIP3 peak at ss_cold at VBA
0.35 V, a narrow null of IM3 (22.3 dBm, under 16 dBm 10 mV either side), where the previous
circuit peaked at 0.41 V (17.4 dBm) and gave 14.0 dBm at its VBA of 0.385 V. lna_bias_aux now
sets 0.387 V there, so the IIP3 at ss_cold is 12.8 dBm on the schematic core (13.4 dBm on the
extracted core in the clean-clone .ci/run of commit f3f554f), and the IIP3
gain over the grounded auxiliary at ss_cold is 5.19 dB against the project's aim of 6 dB. The
binding IIP3 row holds with 16.4 dB of margin. The change that moved the peak (main current,
Cin or the tank's tuning) was not isolated; it is not fixed, and the review aim stays in
``signoff/pending``.

The wider reference mirror copies less closely at ff_hot
--------------------------------------------------------

MI and MN went from 6 to 18 um so that the reference source keeps its current at 1.08 V. The
lower gate drive leaves MI 25 mV of saturation margin at ff_hot (it had 68 mV), and MN copies
MI 4.3 % high there (106.2 against 101.9 uA, `make op`), against 2.5 % before. The main current
at ff_hot rises with it (IDD 12.3 mA at ff_hot; the supply-current row holds at tt only, at
11.28 mA). It is not fixed: RI could give MI more room, at the cost of the pin's headroom at
ss_cold that the change bought.

Well taps too far from the auxiliary mirror
-------------------------------------------

The first layout of lna_bias_aux failed DRC LU.a twice: XMHA and the left end of the XMPA row
were more than 20 um from the block's only n-well tap, which sat under the XMPR row's vdd rail.
The XMPA rail is the header's drain (hv), so it cannot carry taps. A second ntap1 now stands
upright beside XMHA under the vdd spine.

Well taps too close together
----------------------------

The first layouts of lna_bias_main and lna_enable failed DRC NBL.b. The kit's ntap1 carries its
nBuLay mark 0.24 um past its active area, so taps 1 um apart left 0.52 um between the marks
against 1.5 um. The taps now stand 2 um apart.

Overlapping cut arrays
----------------------

Where two wires of one net meet, the first layouts drew a cut array for each, on two grids that
did not line up. lna_bias_main failed V1.a, V1.b, V2.a and V2.b where its vdd rails meet the vdd
strap, and lna_macro failed V3.b where a stub from the core and a stub from lna_enable land on
one channel wire at nearly the same height. The rail cuts in lna_bias_main now stop 0.5 um short
of the strap, and the macro puts one Via3 array on each run of stubs that touch.

Metal of lna_bias_main on its top edge
--------------------------------------

The upper vdd rail and the vdd strap of the first layout reached the block's top edge on Metal3
to TopMetal2, where the macro expects only pins. They now stop 1 um inside it.

Via1 off the resistor's head in lna_enable
------------------------------------------

The first layout put the Via1 cut of XR1's upper head off centre, which left 0.015 um of Metal1
on one side, under the end-cap rule (V1.c1). The cut is now centred on the head.

Substrate ties too far from the reference row
---------------------------------------------

In lna_bias_main, and so in the macro, the upper 0.34 um of the eight MIC and MNC units lay
more than 20 um from a substrate tie (LU.b), because the only taps were in the vss rails below
the footers. The kit's deck passed it, since it flags only an N+Activ shape that lies wholly
beyond the 20 um. A row of five taps now lies under the reference row's lower tracks, tied down
to the reference rail in Metal1, the rails' taps run along their upper edges, and MFC's rail,
which had none, has a 4 um tap. The farthest part of N+Activ outside the n-well is 17.98 um from
a tap (read off the GDS of commit 154316b).

Wide VDD lines 4 um apart at the top of the macro
-------------------------------------------------

The VDD bar across the top of the macro and lna_enable's VDD rail, 6 um and 5.7 um wide, ran
4 um apart for about 190 um, where TM2.bR asks 5 um beside a line wider than 5 um over a run of more
than 50 um. signoff's drc did not report it. Both are VDD, so the space between them is now
filled with TopMetal2.

Fill that cut the core off VDD
------------------------------

The first cut of that fill took its pin's level into the name that held the level of the core's
VDD pin, before the stack from that Metal1 pin to the bar was drawn, so the stack started and
ended on TopMetal2. Magic's LVS found the core's two charge-leg PMOS on a well net of their own.
The fill now uses names of its own and comes after the stack.

The loop bench could not find the follower
------------------------------------------

Magic wrote the follower of the extracted lna_bias_aux with vba on its drain and vdd on its
source, because it gives each finger's diffusions in drawing order and the finger merge keeps the
first finger's order. ``benches/loop_aux.py`` looked for an NMOS from vdd to vba and would have
refused to run. The layout now puts vba on the follower's outer stripes, and the bench accepts
the two diffusions in either order.

The kit's LVS deck reads the bent delay resistor long
-----------------------------------------------------

``make klayout-lvs`` first reported a mismatch on lna_enable's XR1 only. For the PCell's
w=0.5u l=30.5u b=7 the kit's deck reports l=31.52u and ps=0.18u, because it takes the length
from the head segment's shortest edge plus w. The schematic keeps the PCell's l, which the model
and Magic's LVS read as drawn, and ``layout/klayout_lvs.py`` gives the deck's reading of that one
PCell in its reference.

Macro ports with two names
--------------------------

The first macro GDS kept every leaf's port labels, so the kit's deck, which flattens the layout,
saw each macro port under two names (EN and en_in, VSS and vss) and reported a port mismatch on
all eight. Magic's LVS passed. The macro script now drops the leaves' labels in its copies of
the leaf cells; the leaves' own GDS keep them.

A narrower main replica shorted its gate riser
----------------------------------------------

The planted fault that draws the main replica with two fingers instead of four failed to
extract: the M1r gate riser, placed a fixed distance left of the dummy beside M1r, moved under
M2r's drain plate and shorted VBM to several nets. The riser is now placed left of both the
dummy and the plate, so any replica width draws cleanly.

Extracted delay resistor body floats at ss_cold
-----------------------------------------------

The extracted lna_enable keeps the body of XR1 as a node of its own with 18.9 fF to vss and a
1e15 ohm tie, and at ss_cold the operating point of the enable configuration then fails both
gmin and source stepping and falls back to a transient one. The wake time there moves 1 ns from
the schematic's figure, and the row holds. It is not fixed. A copy of the netlist without that
node converges directly, and the core's extraction has a node of the same kind.

Magic counts a shorted dummy's diffusion twice
----------------------------------------------

For a device whose source and drain share one net, Magic gives that net's whole diffusion area
to the first such device again. The first dummy beside M1r gets 38.3 um2 on rf, so the merged
netlist carries about 37 um2 more junction on rf than is drawn (an estimated 40 to 60 fF). rf
sits on the footer's few ohms, and the noise figure does not move. It is not fixed. The core's
end dummy has the same quirk on vss, where it is harmless.

The kit's PCells raced between copies of the project
----------------------------------------------------

A clean-clone ``.ci/run`` failed on the fault en_driver_polarity: its build stopped in the kit's
PCell library with "No such file or directory: /tmp/via_stack_code_pre.py". signoff builds the
faults of a configuration in parallel copies of the project, and the kit's library writes and
deletes modules of fixed names in the system temporary folder each time it loads, so two PCell
steps at once delete each other's files. The lock that serialised the step was a file in the
copy's own build folder, which the other copies did not see. The lock is now a file in the
system temporary folder, so one PCell step runs at a time on the machine. The run before it had
passed only because the three builds happened not to overlap there.

The sleeping auxiliary mirror has no DC path at ss_cold
-------------------------------------------------------

At ss_cold the wakeup bench of ``signoff/tinsel_front.toml``, ``signoff/lna_enable.toml`` and
``signoff/lna_macro.toml`` found no DC operating point. Dynamic and true gmin stepping failed, and
so did source stepping, which drove RI past its model's vmax on the way, so ngspice fell back to
a transient operating point ("Transient op started" in each run log). The other four corners
converged by gmin stepping. The wake rows held, but the macro then started from the end of a
supply ramp and not from its sleeping state. In that state hv and pa of lna_bias_aux sat at
1.06 V and 1.00 V, against 0.66 V and 0.57 V at DC, and the one-shot can start in either state.
The sleep bench falls back the same way at ss_cold.

With EN low, the header XMHA is off because enb is high, and the tap XMNA is off because VBM is
pulled to VSS. hv and pa then reach only the diode XMPA0, XMPA1 into w and these two off
devices, so neither has a DC path, and at -40 C on the slow corner a picoampere moves either
node by about 0.3 V. Gmin stepping stalls near 7e-13 S, where gmin stops holding the two nodes.
In copies of the netlists, a 1 nS conductance on hv or on pa alone let the operating point
converge at each of eight gmin settings from 1e-11 to 1e-15 S in every configuration, while the
same netlists without it, the all-schematic one included, fell back at four to six of them. The
same conductance on the other nodes held only by leakage (the footer stacks of lna_bias_main,
the M1 drains of the core and the pulse gate's stack node in lna_enable) did not help.

This corrects the reading of "Extracted delay resistor body floats at ss_cold" above. The body
terminal of every extracted rppd is on vss. The node of its own is the one that Magic gives the
resistor's poly body, which carries only capacitance and signoff's 1e15 ohm tie. A copy with
that node merged into vss converged at the bench's gmin by chance only: it fell back at a gmin
of 1e-11 S, and ties of 1 kohm to 1e11 ohm on every such node of the four leaves all fell back.

The fix is two 0.5 um NMOS pull-downs gated by enb beside XMWD, XMHD on hv and XMPD on pa, which
hold both nodes at VSS while asleep. They are in ``circuits/lna_bias_aux.spice`` and are drawn in
``layout/lna_bias_aux.py`` at the left end of the NMOS row, between XCBA and MNA, so the block keeps
its outline of 105.9 x 46.0 um. hv comes down from the MPA rail on Metal4 in the gap between MPA
and MPR and runs to XMHD on Metal3 in the row of the x track. ``signoff run
signoff/lna_bias_aux.toml`` passes drc, lvs, pex and its row, ``signoff run signoff/lna_macro.toml
--only drc,lvs,pex,lef`` passes all four, and the kit's KLayout LVS deck matches the block and the
macro (``make klayout-lvs-lna_bias_aux`` and ``make klayout-lvs-lna_macro``).

With the pull-downs drawn, no wakeup run of the three configurations falls back at any of the five
corners, and the sleep bench of ``signoff/tinsel_front.toml`` holds its DC start at ss_cold and
ff_hot. Every run log of ``signoff sim CONFIG wakeup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3
--out build/r24/NAME_final`` and of ``signoff sim signoff/tinsel_front.toml sleep --corner
ss_cold,ff_hot --out build/r24/tinsel_front_sleep_final`` reports completed gmin stepping and no
transient operating point. The sleep current at ff_hot rises from 1.525 to 1.586 uA, because the
header now holds VDD across it. The wake figures at ss_cold, from the same wakeup runs on the tree
before the pull-downs and with them drawn, are:

=============================  ===================  ===================
Configuration                  Without pull-downs   With pull-downs
=============================  ===================  ===================
``signoff/lna_enable.toml``    511.1 ns, 16.745 dB  511.1 ns, 16.745 dB
``signoff/tinsel_front.toml``  522.2 ns, 16.541 dB  523.3 ns, 16.541 dB
``signoff/lna_macro.toml``     522.2 ns, 16.525 dB  523.3 ns, 16.525 dB
=============================  ===================  ===================

The cancellation holds 6 dB at two corners only
-----------------------------------------------

The IIP3 gain over the grounded auxiliary read 7.86 dB at tt and 7.43 dB at ff_cold, but 5.24,
5.17 and 2.18 dB at ss_cold, ss_hot and ff_hot in the clean-clone .ci/run of commit 30f0b85,
against the project's aim of 6 dB at every corner, and the IIP3 at those three corners stayed
under the aim of +14 dBm. The cause, worked out in doc/cancellation.rst from ``make curves``,
``make window`` and ``make cancellation`` on the blocks of commit 2909da4, has two parts. The
tap makes M1a's unit current a fixed fraction of the main current, which holds M1a on its own
gm'' peak at every corner, and that peak falls from about 1.15 A/V3 at -40 C to 0.49 A/V3 at
85 C. At RF the amplifier asks M1a for about 0.7 A/V3, several times M1's own gm'', because M1's
drain swings with 0.66 to 0.82 of its gate's amplitude behind the cascode. Hot, the peak falls short and no VBA
cancels. Cold, the peak overshoots and the replica sits between the two nulls, 37 mV above the
lower one at ss_cold.

Three attempts were judged at the VBA that each one's own lna_bias_aux sets, at every corner
(the attempts table of doc/cancellation.rst):

1. Raising M1's drain through VCAS, by a narrower or longer M1c in the VCAS branch. The IIP3 at
   ss_hot and ff_hot rose to 14.5 and 17.0 dBm, but the replica then fell between the two nulls
   at ff_cold, where the IIP3 gain dropped from 6.68 to 3.89 dB, and the gain at tt fell by
   0.7 dB. A cascode twice as wide, or cascode gates cross-coupled to the other half's drain,
   lowered the drain swing but cost more at tt and at the cold corners than it bought hot.
2. Widening M1a by 1.5 and 2 times, with Cina scaled to keep the divider, at the same unit current
   and at the same total current. The hot windows then gain real nulls (10.9 dB at ss_hot with
   1.5 times, 5.6 dB at ff_hot with 2 times), but at 27 C and -40 C the replica sits between two
   nulls and the IIP3 gain at tt falls to 1.3 to 5.1 dB.
3. A tap in weak inversion with its gate on an rppd divider below VBM, whose current rises with
   temperature. It moved VBA by 16 to 26 mV at every corner nearly alike, because its current
   rises only about as T to the power 1.3, and it bought 6.14 dB at ss_cold only by costing ss_hot
   and ff_cold.

No attempt was kept, so the transconductor and both bias blocks cancel as before. A wider M1a with a tap whose current rises as about T to the power 2.4
against the main current would place the replica on the lower null at every temperature
(doc/cancellation.rst, What the circuit needs), and the aims stay in ``signoff/pending`` with the
figures of the clean-clone run.
