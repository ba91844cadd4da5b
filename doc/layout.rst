Drawn core and macro
====================

The macro is drawn as four leaves (lna_core, lna_bias_main, lna_bias_aux and lna_enable), each a
gdstk script under ``layout/`` that takes every device from the kit's KLayout PCells, and
``layout/lna_macro.py`` assembles the leaves into the hard macro. ``layout/draw.py`` holds the
drawing steps that every leaf's script shares, and ``layout/pcells.py`` runs the kit's PCells
once per build under ``$PYTHON_EXE``. ``make layout`` writes the GDS of every leaf and of the
macro under ``build/gds/``, which is not committed.

Only one PCell step runs at a time on the machine, under a lock in the system temporary folder.
The kit's PCell library writes and deletes modules of fixed names in that folder, and signoff
builds the faults of a configuration in parallel copies of the project. A clean-clone
``.ci/run`` on commit 9f4c22d failed one fault when two of these steps overlapped
(``doc/failures.rst``, The kit's PCells raced between copies of the project).

Core
----

.. image:: lna_core_layout.png
   :width: 640

``layout/lna_core.py`` draws ``lna_core`` into ``build/gds/lna_core.gds``, 346.6 by 210.7 um. M1
and M1a of both halves sit in one common-centroid row with a dummy M1a unit at each end, and each
unit has a cascode unit of its own half directly above it. The feedback network (Cin, Rf, Cf,
Cina, Rbm, Rba) is mirrored about the centre line. The two Cin units of each half are stacked
over each other, because one MIM device may not pass 5625 um2. The power-down switches sit at
the top edge, substrate taps line the source return under the array and the switch row, and
every port is labelled on metal in the top cell. ``make layout-png`` draws the picture above.

The extraction is capacitance only. The layout script therefore works out the series resistance
of the input paths, the source return and the drain nets from the drawn geometry on every build,
and stops when one passes its limit. ``doc/wiring.rst`` gives the method, the figures and their
limits.

Macro
-----

.. image:: lna_macro_layout.png
   :width: 640

``layout/lna_macro.py`` reads the four drawn leaves and assembles ``build/gds/lna_macro.gds``,
578.1 by 251.5 um (145,420 um2). The core sits on the right. The enable logic, lna_bias_main and
lna_bias_aux stand in a column on its left, top to bottom, with their replicas at the side
nearest the core's transconductor row. A channel between the column and the core carries VBM,
VCAS, VBA and the enable nets on Metal4. The VDD bar across the top and lna_enable's VDD rail
under it are one TopMetal2 plate, the space between them filled, because two TopMetal2 lines
wider than 5 um that run side by side for more than 50 um need 5 um between them (TM2.bR).
``make macro-png`` draws the picture above.

``make lef`` writes the abstract ``build/lef/lna_macro.lef`` (CLASS BLOCK, each pin on its own
net's metal, every metal level obstructed elsewhere). Neither the GDS nor the LEF is committed.
The datasheet's Layout section gives every pin with its edge, metal and box. VSS and VDD both
reach the boundary in TopMetal2, so the SoC's power grid can land on them in top metal.

The replicas in the bias blocks must sit where the core's sources sit, because at tt the window
of the IIP3 gain loses 1 dB for about 14 mV of auxiliary gate drive. Each bias block reaches the
core's source-return band on a TopMetal2 line of its own that carries only its bias current.
``make layout`` works out the drop from the band to each replica source from the drawn shapes and
stops above 3 mV (``doc/wiring.rst``, Source return of the replicas).

Leaves
------

The leaves are drawn with the matching their circuits need. lna_bias_main draws the PMOS mirror
(MP0, MP1A to MP1D, MP2) in two rows of units, each row symmetric about its centre with dummies
at its ends, MI with MN and MIC with MNC as interdigitated pairs, and the replica M1r in M1's own
1.435 um fingers under M2r with a dummy on each side. Its substrate taps run along the upper edge
of each of its three vss rails and in a row under the reference row's lower tracks, tied down to
the reference rail in Metal1. The part of N+Activ outside the n-well farthest from a tap, the top
corner of M2c's active area over the VCAS branch, lies 17.98 um above the tap on MFC's rail,
where LU.b allows 20 um (read off the GDS that ``make layout`` draws at commit 154316b: the
active area ends at y 22.98 um, the tap at 5.00 um). lna_bias_aux draws the 10:4 mirror (MPA0
and MPA1) interdigitated in 4 um fingers with dummies, the turning mirrors as pairs, and the
replica in one M1a unit's own fingers under its cascode with dummies. lna_enable draws the
buffers and the one-shot with its bent delay rppd and cap_cmim.

Each leaf has a configuration of its own in ``signoff/``, which judges one row with the other
blocks as schematics. ``signoff/lna_macro.toml`` judges the macro extracted flat, with the wiring
between its blocks. The figures below are from the clean-clone ``.ci/run`` of commit d500052.

================  =============  ==============  =============================  ===========================
Block             Size (um)      Fingers merged  Row of its own configuration   Worst, margin
================  =============  ==============  =============================  ===========================
lna_core          346.6 x 210.7  345 into 51     core_gain (ac)                 16.33 dB at ss_hot, 6.33 dB
lna_bias_main     185.5 x 74.7   298 into 20     bias_main_nf (noise)           4.407 dB at ss_hot, 0.59 dB
lna_bias_aux      105.9 x 46.0   63 into 18      bias_aux_ds_gain (dsgain, tt)  8.29 dB, 2.29 dB
lna_enable        81.2 x 56.6    26 into 26      enable_wake (wakeup)           511.1 ns at ss_cold, 489 ns
lna_macro (flat)  578.1 x 251.5  732 into 114    macro_function (wakeup)        15.41 dB at ss_hot, 5.41 dB
================  =============  ==============  =============================  ===========================

Extraction and LVS
------------------

``make extract`` runs ``signoff extract`` (Magic) on each leaf and on the macro, and
``layout/merge_fingers.py`` merges the fingers back into the devices of the schematic's finger
counts, as the table above gives. The sign-off runs the merged netlist, and ``doc/fingers.rst``
compares it with the finger-by-finger netlist of the core. In the same ``.ci/run``, drc, lvs and
pex pass on every leaf and on the macro, and lef on the macro.

``make klayout-lvs``, which ``make check`` runs, compares the GDS of every leaf and of the macro
with the kit's KLayout LVS deck in strict port mode, and every one matches. The reference netlist
of the core (``layout/klayout_lvs.py``) is the schematic ``circuits/lna_core.spice`` flattened,
with the NMOS and rppd bodies on the kit's substrate net and the PMOS bodies on their n-well,
plus the cells that the layout draws and the schematic leaves out: 28 ptap1 and one ntap1 tap
and the two dummy M1a units. A missing or extra tap or dummy, a width that differs from the drawn
one or an unlabelled port therefore shows as a mismatch. The deck reports "Congratulations!
Netlists match." on the core, in 7 s on one thread. signoff's lvs (Magic and Netgen) remains the
sign-off.

Planted faults
--------------

The planted faults are ``[[fault]]`` entries in the configuration of the block they break, each
with a patch of the same name in ``tests/faults/``. signoff caught all five in the clean-clone
``.ci/run`` of commit d500052. The three faults of ``signoff/tinsel_front.toml`` make their slip
in the block's schematic and its layout script alike, and draw and extract the block again.

.. list-table::
   :header-rows: 1
   :widths: 22 16 44 18

   * - Fault
     - Configuration
     - Slip
     - Caught by
   * - cina_ledge_no_topvia
     - lna_core
     - The TopVia1 cuts between each Cina top plate and the main gate net left out
     - lvs
   * - mp1d_drain_on_vcas
     - lna_bias_main
     - The mirror leg MP1D drawn with its drains on the VCAS track instead of the VBM bus
     - lvs
   * - replica_two_fingers
     - tinsel_front
     - The main replica drawn with two fingers instead of four
     - Supply-current row
   * - en_driver_polarity
     - tinsel_front
     - The en driver fed from the wrong phase of the enable
     - Sleep-current row
   * - aux_tap_whole_finger
     - tinsel_front
     - The auxiliary tap of a whole finger of M1 instead of half a finger
     - IIP3 gain row

The datasheet's model section gives what aux_tap_whole_finger does to VBA, to the IIP3 gain and
to the model (``make fault-model``).

Flat macro against the leaves
-----------------------------

On the flat macro at tt (``make macro-compare`` on the tree of commit 57d0ba6), the IIP3 is
19.09 dBm and the IIP3 gain over the grounded auxiliary 7.90 dB, against 19.08 dBm and 7.86 dB
with the four leaves extracted one by one. ``benches/dsgain_flat.py`` makes the grounded copy
from the flat netlist by joining its net vba to VSS, because the flat macro has no blocks left to
assemble it from.

One wakeup at ss_cold on the flat macro, on one thread with nothing else running, took 97 s on
the merged netlist and 625 s finger by finger, for 522.2 against 530.0 ns and 16.53 against
16.17 dB of tone gain. The runs were ``signoff sim signoff/lna_macro.toml wakeup --corner ss_cold
-j 1`` on the clean clone of commit 57d0ba6 after its ``.ci/run``, and the same on a copy of the
configuration without its ``extracted`` key. The sign-off runs the merged netlist. The
clean-clone ``.ci/run`` of commit 30f0b85 wrote the same values.csv for every configuration as
the run on commit 57d0ba6. These timed runs were not repeated after lna_bias_aux got its two
pull-downs (commit e0e6261), which moved the macro's wake at ss_cold from 522.2 to 523.3 ns.
