Crossings
=========

The kit's MOS, rppd and cap_cmim corners vary independently of each other, so any combination
of them at any supply from 1.08 to 1.32 V and any temperature from -40 to 85 C is a legal
condition of use. This record runs the ac, noise, twotone and loop_aux benches on the macro with
its four leaves drawn and extracted at all 48 points of the grid that these corners span:

==============  ============================
Corner          Values (name tag)
==============  ============================
MOS             ss, tt, ff
rppd (res)      bcs (rlow), wcs (rhigh)
cap_cmim (cap)  bcs (clow), wcs (chigh)
VDD             1.08 V (1v08), 1.32 V (1v32)
Temperature     -40 C (cold), 85 C (hot)
==============  ============================

Each condition is named from its tags in the order of the table, for example
``ss_rlow_clow_1v08_hot``. In the kit's cornerRES and cornerCAP libraries bcs is the low sheet
resistance and the low capacitance, and wcs the high one. The HBT corner is left typical,
because the macro contains no bipolar device.

Worst conditions in CI
----------------------

The first generated table below gives the worst condition of each figure and its margin, and the
second holds every condition. The limits on the gain, the noise figure and the IIP3 are the
specification's, and the limit on the phase margin of the auxiliary bias loop is the project's
own. The four worst conditions are the corners of ``signoff/crossings.toml``, which ``make check``
runs with binding rows on gain, IIP3, noise figure and phase margin at each. In the clean-clone
``.ci/run`` of commit d500052 it read:

============================================  =========  ==========  =======  ========
Condition                                     Gain (dB)  IIP3 (dBm)  NF (dB)  PM (deg)
============================================  =========  ==========  =======  ========
ss_rlow_clow_1v08_hot (least noise margin)    16.28      13.68       4.880    67.86
ss_rlow_chigh_1v08_hot (least gain)           15.25      13.93       4.849    69.54
ff_rhigh_chigh_1v08_hot (least IIP3)          17.01      10.57       4.192    68.87
ff_rhigh_clow_1v32_cold (least phase margin)  19.24      20.59       2.617    60.05
============================================  =========  ==========  =======  ========

Noise figure margin
-------------------

The noise figure holds the specification's 5 dB at every point of the grid, but by 0.12 dB at
its worst point and 0.15 dB at the next, against the 0.3 dB of margin aimed for. Counting the
input wiring's 0.77 and 0.83 ohm (``doc/wiring.rst``), which the extraction does not see and
which add about 0.02 dB, the margin is about 0.10 dB, and 0.065 dB on the finger-by-finger
netlist (4.915 dB). The lever was chosen from one sweep of the noise figure at the worst point
against the IIP3 gain at tt on both netlists, before the bias blocks were drawn (``make levers``
on commit 982a7fa, ``doc/levers.rst``). Every lever that lowers the noise figure further fails
the IIP3 gain finger by finger, leaves it under its 6.5 dB aim, or leaves the wake at ss_cold
unsettled at 1 us. The miss of the aim stays in ``signoff/pending``, with the attempts in
``doc/failures.rst``.

Auxiliary bias loop
-------------------

lna_bias_aux sets VBA through a feedback loop whose dominant pole is the 2 pF on node w.
``benches/loop_aux.sp`` breaks it at the gate of the follower that drives VBA, the one node that
every path of the loop passes through, with Tian's voltage and current injections, so both sides
keep their loading, and the rest of the macro is awake at its operating point. The row
loop_aux_pm (the project's own, at least 45 degrees) read as follows with lna_bias_aux drawn and
extracted, in the clean-clone ``.ci/run`` of commit d500052:

==========================  =====  =======  ======  =======  ======
Corner                      tt     ss_cold  ss_hot  ff_cold  ff_hot
==========================  =====  =======  ======  =======  ======
Phase margin (deg)          66.50  66.59    69.18   62.00    66.85
Unity-gain frequency (MHz)  16.85  18.86    11.31   27.34    15.22
==========================  =====  =======  ======  =======  ======

The least margin of the grid, 60.05 degrees at ff with high rppd and low cap_cmim at 1.32 V and
-40 C, is the last corner of ``signoff/crossings.toml``. The kick row reads the ringing 40 to
50 ns after a kick and cannot see a loop that rings at a few MHz. The loop's settling is judged
by this phase-margin row and by the wakeup bench at every corner, which fails a wake whose output
envelope, read as means of 20 ns blocks over at least 400 ns after the specification's 1 us,
still drifts by more than 0.05 dB.

Running the grid
----------------

You regenerate this record and ``doc/crossings.csv`` with ``make crossings``. Each condition is
one ``signoff sim`` of the four benches on one thread, ``--jobs`` conditions run at a time, and
the log of each is placed in ``build/crossings/``. The run fails when a condition fails or
prints no value for one of its figures, and such a condition is written as failed.

The tables below were made by ``python3 -m records.crossings --jobs 5``, the command of ``make
crossings``, after ``make extract`` on the tree of commit e0e6261, in 3 min 53 s of wall time with
five conditions at a time (18 CPU-minutes). Every figure comes from the four drawn leaves (the
core, both bias blocks and the enable logic), each extracted with its fingers merged, and the
load tanks as schematics. Against the run on commit 57d0ba6, before the sleeping auxiliary
mirror got its pull-downs, no noise figure, gain or IIP3 moved by more than the last digit shown
and the least phase margin moved from 60.07 to 60.05 degrees.

To list the conditions closest to each limit, run::

    python3 -m records.crossings --closest doc/crossings.csv --count 3

To run the same grid on a design variant that lives in a copy of the tree, give the copy's
configuration with ``--config`` and a run folder with ``--out``, which then receives the record
in place of ``doc/``. ``--no-write`` leaves out the record, and ``--benches`` picks the benches.

.. table generated by python3 -m records.crossings (make crossings)

=======================================  ===============  =======================  =========  ==========
Figure                                   Limit            Worst condition          Value      Margin
=======================================  ===============  =======================  =========  ==========
Gain                                     at least 10 dB   ss_rlow_chigh_1v08_hot   15.24 dB   +5.24 dB
Noise figure                             at most 5 dB     ss_rlow_clow_1v08_hot    4.88 dB    +0.12 dB
IIP3                                     at least -3 dBm  ff_rhigh_chigh_1v08_hot  10.57 dBm  +13.57 dBm
Phase margin of the auxiliary bias loop  at least 45 deg  ff_rhigh_clow_1v32_cold  60.05 deg  +15.05 deg
=======================================  ===============  =======================  =========  ==========

========================  =======  ===  ===  =======  ========  =========  ========  ==========  =======  ==========  ========  =========
Condition                 Process  Res  Cap  VDD (V)  Temp (C)  Gain (dB)  S11 (dB)  Peak (MHz)  NF (dB)  IIP3 (dBm)  PM (deg)  UGF (MHz)
========================  =======  ===  ===  =======  ========  =========  ========  ==========  =======  ==========  ========  =========
ss_rlow_clow_1v08_cold    ss       bcs  bcs  1.08     -40       17.11      -10.80    906         3.20     21.94       65.5      22.46
ss_rlow_clow_1v08_hot     ss       bcs  bcs  1.08     85        16.28      -10.58    899         4.88     13.68       67.9      13.48
ss_rlow_clow_1v32_cold    ss       bcs  bcs  1.32     -40       17.52      -10.69    910         3.01     16.86       62.7      26.37
ss_rlow_clow_1v32_hot     ss       bcs  bcs  1.32     85        16.67      -10.65    903         4.66     18.27       66.6      15.42
ss_rlow_chigh_1v08_cold   ss       bcs  wcs  1.08     -40       16.26      -8.03     833         3.18     13.78       67.9      18.64
ss_rlow_chigh_1v08_hot    ss       bcs  wcs  1.08     85        15.24      -6.95     827         4.85     13.94       69.5      11.17
ss_rlow_chigh_1v32_cold   ss       bcs  wcs  1.32     -40       16.75      -8.63     836         2.98     11.40       65.3      21.89
ss_rlow_chigh_1v32_hot    ss       bcs  wcs  1.32     85        15.71      -7.39     830         4.63     19.42       68.4      12.79
ss_rhigh_clow_1v08_cold   ss       wcs  bcs  1.08     -40       18.46      -10.38    903         2.97     18.05       64.1      22.72
ss_rhigh_clow_1v08_hot    ss       wcs  bcs  1.08     85        17.62      -9.93     897         4.58     12.55       67.4      13.64
ss_rhigh_clow_1v32_cold   ss       wcs  bcs  1.32     -40       18.89      -10.40    906         2.79     16.87       61.0      26.67
ss_rhigh_clow_1v32_hot    ss       wcs  bcs  1.32     85        18.02      -10.08    900         4.37     16.79       65.7      15.65
ss_rhigh_chigh_1v08_cold  ss       wcs  wcs  1.08     -40       17.37      -6.41     830         2.95     13.45       66.6      18.86
ss_rhigh_chigh_1v08_hot   ss       wcs  wcs  1.08     85        16.33      -5.57     825         4.54     12.92       69.2      11.31
ss_rhigh_chigh_1v32_cold  ss       wcs  wcs  1.32     -40       17.90      -6.88     833         2.76     10.81       63.7      22.15
ss_rhigh_chigh_1v32_hot   ss       wcs  wcs  1.32     85        16.82      -5.91     828         4.34     18.88       67.6      12.98
tt_rlow_clow_1v08_cold    tt       bcs  bcs  1.08     -40       17.33      -10.78    908         3.06     21.35       65.0      22.85
tt_rlow_clow_1v08_hot     tt       bcs  bcs  1.08     85        16.58      -10.69    901         4.64     13.07       67.9      13.36
tt_rlow_clow_1v32_cold    tt       bcs  bcs  1.32     -40       17.70      -10.59    912         2.90     18.09       62.7      26.45
tt_rlow_clow_1v32_hot     tt       bcs  bcs  1.32     85        16.92      -10.64    905         4.47     15.67       66.8      15.25
tt_rlow_chigh_1v08_cold   tt       bcs  wcs  1.08     -40       16.53      -8.38     834         3.04     13.65       67.4      18.96
tt_rlow_chigh_1v08_hot    tt       bcs  wcs  1.08     85        15.62      -7.36     829         4.61     13.04       69.4      11.08
tt_rlow_chigh_1v32_cold   tt       bcs  wcs  1.32     -40       16.98      -8.96     837         2.88     11.85       65.2      21.96
tt_rlow_chigh_1v32_hot    tt       bcs  wcs  1.32     85        16.04      -7.79     832         4.44     15.70       68.5      12.64
tt_rhigh_clow_1v08_cold   tt       wcs  bcs  1.08     -40       18.68      -10.43    905         2.84     17.63       63.6      23.09
tt_rhigh_clow_1v08_hot    tt       wcs  bcs  1.08     85        17.93      -10.11    899         4.35     11.90       67.4      13.50
tt_rhigh_clow_1v32_cold   tt       wcs  bcs  1.32     -40       19.06      -10.37    908         2.69     18.96       60.9      26.72
tt_rhigh_clow_1v32_hot    tt       wcs  bcs  1.32     85        18.28      -10.13    902         4.19     14.47       65.9      15.44
tt_rhigh_chigh_1v08_cold  tt       wcs  wcs  1.08     -40       17.66      -6.69     831         2.82     13.34       66.0      19.17
tt_rhigh_chigh_1v08_hot   tt       wcs  wcs  1.08     85        16.72      -5.89     827         4.32     12.03       69.1      11.19
tt_rhigh_chigh_1v32_cold  tt       wcs  wcs  1.32     -40       18.13      -7.14     834         2.67     11.27       63.5      22.20
tt_rhigh_chigh_1v32_hot   tt       wcs  wcs  1.32     85        17.16      -6.23     829         4.16     14.75       67.7      12.80
ff_rlow_clow_1v08_cold    ff       bcs  bcs  1.08     -40       17.57      -10.68    910         2.95     19.33       64.1      23.82
ff_rlow_clow_1v08_hot     ff       bcs  bcs  1.08     85        16.80      -10.67    904         4.51     11.90       67.8      13.36
ff_rlow_clow_1v32_cold    ff       bcs  bcs  1.32     -40       17.87      -10.42    914         2.82     20.88       62.0      27.34
ff_rlow_clow_1v32_hot     ff       bcs  bcs  1.32     85        17.09      -10.53    908         4.38     13.36       66.8      15.21
ff_rlow_chigh_1v08_cold   ff       bcs  wcs  1.08     -40       16.82      -8.79     836         2.92     14.19       66.4      19.77
ff_rlow_chigh_1v08_hot    ff       bcs  wcs  1.08     85        15.90      -7.70     831         4.48     11.59       69.3      11.08
ff_rlow_chigh_1v32_cold   ff       bcs  wcs  1.32     -40       17.20      -9.31     839         2.80     13.04       64.4      22.70
ff_rlow_chigh_1v32_hot    ff       bcs  wcs  1.32     85        16.26      -8.10     834         4.35     12.88       68.4      12.62
ff_rhigh_clow_1v08_cold   ff       wcs  bcs  1.08     -40       18.92      -10.41    907         2.73     16.20       62.5      24.03
ff_rhigh_clow_1v08_hot    ff       wcs  bcs  1.08     85        18.15      -10.14    901         4.22     10.78       67.3      13.46
ff_rhigh_clow_1v32_cold   ff       wcs  bcs  1.32     -40       19.24      -10.24    911         2.62     20.59       60.0      27.55
ff_rhigh_clow_1v32_hot    ff       wcs  bcs  1.32     85        18.44      -10.07    905         4.10     12.28       66.0      15.35
ff_rhigh_chigh_1v08_cold  ff       wcs  wcs  1.08     -40       17.96      -7.00     833         2.71     14.01       64.8      19.96
ff_rhigh_chigh_1v08_hot   ff       wcs  wcs  1.08     85        17.01      -6.16     828         4.19     10.57       68.9      11.16
ff_rhigh_chigh_1v32_cold  ff       wcs  wcs  1.32     -40       18.36      -7.42     836         2.59     12.53       62.6      22.90
ff_rhigh_chigh_1v32_hot   ff       wcs  wcs  1.32     85        17.39      -6.47     831         4.07     11.88       67.6      12.74
========================  =======  ===  ===  =======  ========  =========  ========  ==========  =======  ==========  ========  =========
