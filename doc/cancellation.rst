Cancellation at every corner
============================

The auxiliary device M1a cancels the main device's third-order current only where its own
positive gm'' meets what the amplifier asks of it. This page shows where that happens at each
corner, which path sets the depth of the window when it is shallow, and which design levers were
tried. Every figure on this page comes from the schematic blocks of commit 2909da4, whose circuits
are those of the signed-off macro, with tones of -25 dBm at 880 and 920 MHz and the twotone
bench's integration (trap at a fixed 25 ps, read from 125 to 175 ns).

DC curves
---------

``make curves`` sweeps both gates of one half of lna_gm about the biases of the operating-point
record at each corner (``doc/curves.csv``, ``doc/curves.png``). At every corner the replica puts
M1a within 11 mV of its own gm'' peak, because the tap makes M1a's unit current a fixed fraction
of the main current and so holds M1a at nearly the same inversion level.

=======  =======  ================  =================  ==================
Corner   VBA (V)  M1a peak (A/V3)   M1 at bias (A/V3)  Sum at bias (A/V3)
=======  =======  ================  =================  ==================
tt       0.282    0.728 at 0.288 V  -0.170             0.553
ss_cold  0.387    1.132 at 0.390 V  -0.210             0.918
ss_hot   0.287    0.487 at 0.298 V  -0.212             0.266
ff_cold  0.287    1.170 at 0.286 V  -0.095             1.074
ff_hot   0.192    0.502 at 0.197 V  -0.192             0.309
=======  =======  ================  =================  ==================

At DC the auxiliary over-cancels at every corner. The peak falls with temperature, from 1.13 to
1.17 A/V3 at -40 C through 0.73 at 27 C to 0.49 and 0.50 at 85 C, about as the
mobility over the thermal voltage.

Window
------

``make window`` sweeps VBA with an ideal source in place of lna_bias_aux, in steps of 5 mV within
20 mV of the best point (``doc/window.csv``, ``doc/window.png``). The record was made again on commit
e0e6261, after the sleeping auxiliary mirror got its pull-downs, and every IIP3 in it came out
the same to 0.001 dB. The range of VBA that keeps the
IIP3 gain over the grounded auxiliary at 6 dB or more is:

=======  ==============  ================  ==============================  ===============  ================
Corner   Grounded (dBm)  Best (dBm)        6 dB range (V)                  Replica VBA (V)  At replica (dBm)
=======  ==============  ================  ==============================  ===============  ================
tt       11.40           19.80 at 0.285 V  0.245 to 0.302                  0.282            19.76
ss_cold  8.48            22.55 at 0.350 V  0.338 to 0.362                  0.387            12.77
ss_hot   7.99            13.96 at 0.285 V  none                            0.287            13.94
ff_cold  13.53           22.16 at 0.250 V  0.237 to 0.262, 0.278 to 0.303  0.287            20.49
ff_hot   11.21           13.69 at 0.180 V  none                            0.192            13.60
=======  ==============  ================  ==============================  ===============  ================

The windows take three shapes, and the DC curves explain them. In the RF the amplifier asks M1a
for a gm'' that, read off the DC curves at the cold nulls, is near 0.65 to 0.77 A/V3,
several times the main device's own, because the cascode node adds to it (next section). At tt
M1a's peak just meets it, so the two VBA at which M1a meets it merge into one broad top. At
-40 C the peak exceeds it, so the window has two nulls on either side of the peak (0.350 and
near 0.43 V at ss_cold, 0.250 and 0.290 V at ff_cold), and the replica, on the peak, sits
between them where the third-order current rises again. At 85 C the peak falls short, so no VBA
cancels and the best point is the peak itself, 5.97 dB over the grounded auxiliary at ss_hot and
2.48 dB at ff_hot.

The replica's VBA therefore misses the budget of the design review at three corners. At ss_cold
it sits 37 mV above the lower null against a budget of -7.5 to +5.8 mV, and at ss_hot and ff_hot
no VBA meets 6 dB.

Paths that set the depth
------------------------

``make cancellation`` runs the same sweep on test copies of the schematic in which one path is
removed or held by ideal elements, at ss_hot and ff_hot (first table below). The ideal elements
stay in these copies, which are built under ``build/cancellation``, and never enter
``circuits/``.

- Holding M1's drains at their rest voltage, with the real cascode fed by a copy of M1's
  current, deepens the window the most. Holding M1a's drains helps less, and holding both
  (drains held, real cascode) is close to holding M1's alone at ss_hot. The cascode carries M1's
  current at a similar density, so its input impedance is near 1/gm of M1, and M1's differential
  drain swing at 880 MHz is 0.81, 0.66 and 0.82 of its gate swing at tt, ss_hot and ff_hot, in
  antiphase within 8 to 23 degrees. M1's drain-dependent third-order terms then add to what M1a
  must cancel. The ratios come from a copy of ``benches/twotone.sp`` that saves the cascode nodes
  and the main gates instead of the outputs, run through ``python3 -m tinsel.spice`` on the
  schematic blocks of commit 490dd02 and read with ``tinsel.measure.tone`` from 125 to 175 ns.
- The ideal cascode, which also removes the cascode's own transfer, is the only copy that
  reaches 6 dB at ff_hot. At ff_hot the cascode device's own nonlinearity adds to the drain
  swing.
- Shorting the common mode of the gates or the drains at 40 MHz or at 1.8 GHz, or of the
  outputs at 1.8 GHz, moves the depth by about a dB, and the drains' short at 1.8 GHz makes it
  worse. The second-order currents returned to the gates are not what sets the depth.
- Opening the feedback removes the match and leaves the output stage to set the intercept, so
  that copy reads the depth of a different amplifier and is listed for completeness.
- Forcing VCAS 80 mV higher, which raises M1's drain, deepens every window but cannot be built
  at the slow corners, where VCAS already sits within 41 mV of a 1.08 V supply.

Attempts
--------

The second table below judges each design lever at the VBA that its own lna_bias_aux sets, at
every corner, as IIP3 and IIP3 gain over the grounded auxiliary. None holds 6 dB at the five
corners, so none was kept. The design-failure notes record them as three attempts:
raising M1's drain through VCAS, widening M1a (with the cascode changes beside it), and a tap
whose current rises with temperature.

- Raising VCAS (M1c narrower or longer) lifts the IIP3 at both hot corners above 14 dBm, but the
  replica then falls between the two nulls at ff_cold and the gain there drops below 6 dB.
- A wider cascode or cross-coupled cascode gates lower the drain swing, but shift the balance at
  tt and the cold corners, which lose more than the hot corners gain.
- Widening M1a raises its peak above the requirement at 85 C, so the hot windows gain real
  nulls (ss_hot reaches 10.9 dB with M1a 1.5 times wider), but at 27 C and -40 C the replica then
  sits between two nulls, 30 to 50 mV above the lower one.
- A tap in weak inversion on a divider below VBM rises with temperature, but only about as
  T to the power 1.3, and moves VBA almost uniformly at every corner.

What the circuit needs
----------------------

With M1a 1.5 to 2 times wider, so that its peak exceeds the requirement at 85 C as well, the
lower null sits 10 to 40 mV below the replica's VBA. These offsets, and the law below that
follows from them, were read off VBA sweeps of those two copies in 10 mV steps about their
replica's VBA, made while the attempts were judged. Those sweeps are not part of ``make
cancellation`` and are not kept in ``doc/cancellation.csv``, so the law is an estimate to be
confirmed. Keeping the replica on that null asks for
an auxiliary current that rises, relative to the main current, as about T to the power 2.4 (about
1.8 times from -40 to 27 C and 1.5 times from 27 to 85 C), against T to the power 0.5 from the present
tap. That tap, with a mismatch budget of about 3 mV at -40 C for its own devices, is the next
design step, and the aims that depend on it stay open in ``signoff/pending``.

One candidate was read off the kit's resistor models and not simulated. rhigh has a first-order
temperature coefficient of -2300 ppm/K against rppd's +170 ppm/K, so a current of nVt ln(N)
over an rhigh resistor rises as about T to the power 1.6 from -40 to 27 C and 1.8 from 27 to
85 C. Its spread over the resistor corners, and how far it follows the null at the slow and fast
MOS corners, are still to be worked out.

.. table generated by python3 -m records.cancellation --jobs 6

Window depth of each test copy, VBA forced

=============================  ======  ==============  ==========  ============  ==========
Test copy                      Corner  Grounded (dBm)  Best (dBm)  Best VBA (V)  Depth (dB)
=============================  ======  ==============  ==========  ============  ==========
as built                       ss_hot  7.99            13.96       0.285         5.97
as built                       ff_hot  11.21           13.69       0.180         2.47
ideal cascode                  ss_hot  12.42           21.64       0.355         9.21
ideal cascode                  ff_hot  15.90           24.90       0.135         9.01
drains held, real cascode      ss_hot  9.94            25.54       0.355         15.59
drains held, real cascode      ff_hot  15.42           21.75       0.130         6.34
M1 drains held                 ss_hot  9.84            25.13       0.315         15.29
M1 drains held                 ff_hot  15.28           21.31       0.165         6.03
M1a drains held                ss_hot  8.03            18.60       0.290         10.57
M1a drains held                ff_hot  11.23           15.18       0.185         3.94
feedback open                  ss_hot  1.58            5.49        0.280         3.90
feedback open                  ff_hot  -1.85           -1.86       0.045         -0.01
gates CM shorted at 40 MHz     ss_hot  8.08            15.28       0.290         7.20
gates CM shorted at 40 MHz     ff_hot  11.29           14.08       0.185         2.79
gates CM shorted at 1.8 GHz    ss_hot  8.08            15.28       0.290         7.20
gates CM shorted at 1.8 GHz    ff_hot  11.31           14.13       0.185         2.82
drains CM shorted at 40 MHz    ss_hot  8.03            14.64       0.285         6.60
drains CM shorted at 40 MHz    ff_hot  11.59           14.66       0.180         3.07
drains CM shorted at 1.8 GHz   ss_hot  7.69            10.98       0.285         3.29
drains CM shorted at 1.8 GHz   ff_hot  9.97            11.43       0.315         1.46
outputs CM shorted at 1.8 GHz  ss_hot  8.20            13.24       0.265         5.04
outputs CM shorted at 1.8 GHz  ff_hot  11.28           13.86       0.180         2.59
VCAS forced 80 mV higher       ss_hot  8.68            17.49       0.280         8.81
VCAS forced 80 mV higher       ff_hot  12.84           16.86       0.175         4.01
=============================  ======  ==============  ==========  ============  ==========

IIP3 in dBm and IIP3 gain over the grounded auxiliary in dB of each attempt, at its own replica's VBA

=======================================  ============  ============  =============  =============  ============
Attempt                                  tt            ss_cold       ss_hot         ff_cold        ff_hot
=======================================  ============  ============  =============  =============  ============
as built                                 19.69 / 8.29  12.49 / 4.01  13.96 / 5.97   20.21 / 6.68   13.59 / 2.37
VCAS raised, M1c 5u                      19.51 / 7.80  12.41 / 3.89  14.48 / 6.36   18.42 / 4.36   15.30 / 3.07
VCAS raised, M1c 2u at L 0.26u           19.41 / 7.62  12.52 / 4.05  14.53 / 6.41   18.07 / 3.89   17.01 / 3.85
cascode 2 times wider                    13.25 / 2.79  8.23 / 0.05   15.83 / 8.21   13.46 / 0.55   13.03 / 2.60
cascode gates cross-coupled, 2 pF        13.20 / 3.89  11.94 / 4.80  11.88 / 4.81   15.08 / 3.80   10.27 / 1.11
M1a 1.5 times wider, same unit current   14.77 / 3.42  8.48 / 0.07   18.85 / 10.90  14.54 / 1.12   15.26 / 4.03
M1a 2 times wider, same unit current     12.59 / 1.29  6.81 / -1.53  13.81 / 5.90   12.51 / -0.81  16.85 / 5.61
M1a 1.5 times wider, same total current  16.45 / 5.10  9.54 / 1.13   16.69 / 8.75   14.84 / 1.42   14.78 / 3.56
tap on VBM less 150 mV, 1.2u             19.47 / 8.07  14.62 / 6.14  13.10 / 5.11   18.46 / 4.93   13.74 / 2.52
tap on VBM less 100 mV, 1.6u             19.39 / 7.99  12.46 / 3.98  13.75 / 5.76   21.19 / 7.67   13.36 / 2.15
=======================================  ============  ============  =============  =============  ============
