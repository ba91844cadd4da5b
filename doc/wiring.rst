Wiring resistance of the drawn macro
====================================

The extraction of the core is capacitance only, so the resistances that matter are worked out
from the drawn shapes instead. The source return of M1 and M1a carries about 10.6 mA of both
halves, and a drop on it moves the weak-inversion auxiliary current. Each input path from its
port through Cin to the main gates adds its resistance in series with the 50 ohm source, and so
adds noise at the place where the noise figure is made. Each drain net (``dp``, ``dn``) sits in
series between the M1 and M1a drains and the cascode sources, where it degenerates the
transconductor and takes away the IIP3 that the auxiliary device buys, so it must stay well
under 1 ohm.

The layout script works all of them out from the geometry it has just drawn and prints them each
time it writes the GDS. It stops with an error when any of them passes its limit. To print them,
run::

    make layout

Layout of the drain nets
------------------------

Every M1 and M1a unit of the array has a cascode unit of its own half directly above it, so the
drain current flows straight up and never along the array. The drain stripes of the unit carry a
column of Via1 cuts and rise on Metal2 fingers over the gate bar to a Metal2 plate, which runs up
into the source stripes of the cascode. The M1 gate bar is raised 1 um above the active area so
that each of its short drain stripes holds five Via1 cuts. The source stripes of the cascode carry
Via1 and Metal2 along their whole length.

The plates of one half are joined by a bus of Metal3 and Metal4, 1.5 um wide, that runs across the
array above the gate bars. It carries only the difference between what a unit delivers and what
its own cascode takes. The ``dp`` and ``dn`` buses change places at the centre line, and the array
is ordered so that each unit has its mirror image in the other half, so the two drain nets are
mirror images. The cascode drains are tapped below the cascode gate bar and rise to two output
buses (1 um wide, 2 um apart) that lead out to the top head of each Rf, where the ``outp`` and
``outn`` ports are.

Each gate leaves its unit through a Metal1 pad in the gap on the outer side, passes the drain
buses in Metal1, and changes to a Metal2 riser beside the cascode. Metal2 beside the drain plates
couples the drain to the gate, which is why the riser starts there.

Method
------

Each term is the number of squares of a layer times the sheet resistance of that layer, or a
resistance per cut divided by the number of cuts in parallel. The sheet and cut values are the
typical ones of the kit's ``sg13g2_typ.itf`` (``libs.tech/parasitics/itf``), and 15 ohm a
contact on poly from the same file.

=============================  ===================  ================
Layer                          Sheet (ohm/square)   Cut (ohm)
=============================  ===================  ================
Metal1                         0.110                Via1 9
Metal2 to Metal5               0.088                Via2 to Via4 9
TopMetal1                      0.018                TopVia1 2.2
TopMetal2                      0.011                TopVia2 1.1
=============================  ===================  ================

The source return is taken from the source stripe ends of every M1 and M1a unit, through the
cuts under the band to TopMetal2, and along the band from the farthest unit to the ``vss`` pin
at its centre with the whole current. That last term is conservative, because the units are
spread along the band.

Each input path starts at the ``rfip`` (``rfin``) label, which sits on the Cin top plate, and
is counted across that plate to its centre. Cin is two units a side, stacked and joined on both
plates. The path is counted through the lower unit, which holds the label and lies next to the
gate track, as if it carried the whole current. The upper unit lies in parallel with it, so the
figure is an upper bound. The bottom plate is counted from its centre down to
the Via4 array that joins it to the gate track. Along the track, each segment carries the current
of the units beyond it, up to the farthest unit of that half. The stack of one unit (the contacts
to poly, a third of the Metal1 bar, the Metal1 pad, the Via1 cuts, the Metal2 riser and the Via2
cuts into the track) carries a sixth of the current, so it counts as a sixth. The unit with the
longest stack is taken.

Each drain net is a tree. Every unit feeds its plate through its own Via1 cuts, fingers and plate,
every cascode draws from the plate through its own Via1 cuts and fingers, and the Via2 cuts and
the bus join the plates. The cascodes draw equal shares, because their 1/gm is far above any of
these resistances. The current is fed in two ways, by the six M1 units alone (close to the DC
case) and by all ten units alike, and the worse figure is taken. Along a source stripe with cuts
all along it the current leaves evenly, so a third of the finger's length is counted. The figure
is the power dissipated in the tree divided by the square of the current of the half. It is the
resistance that, placed as one resistor between the drains and the cascode sources, drops the
same current-weighted voltage.

Results
-------

The figures below were printed by ``make layout`` on the present layout. The drain nets are
printed for the worse of the two feeds, which is the M1 units alone.

=====================================================  ==========  ==========
Path and part                                          Ohm         Limit
=====================================================  ==========  ==========
vss: 100 source stripe ends, Metal1                    0.0021
vss: Via1 to TopVia2 under the band                    0.0090
vss: band, 5.51 squares of Metal2 to TopMetal2         0.0287
**vss, total**                                         **0.040**   under 0.2
rfip: Cin top plate, 0.47 squares of TopMetal1         0.0084
rfip: Cin bottom plate, 0.77 squares of Metal5         0.0676
rfip: Via4 onto the gate track, 870 cuts               0.0103
rfip: gate track, Metal3 and Metal4, 5 um wide         0.1033
rfip: unit stack, shared by 6                          0.5823
**rfip, total**                                        **0.772**   under 1
rfin: Cin top plate, 0.47 squares of TopMetal1         0.0084
rfin: Cin bottom plate, 0.63 squares of Metal5         0.0558
rfin: Via4 onto the gate track, 870 cuts               0.0103
rfin: gate track, Metal3 and Metal4, 5 um wide         0.1033
rfin: unit stack, shared by 6                          0.6508
**rfin, total**                                        **0.829**   under 1
dp: units, Via1, Metal2 fingers and plates             0.1455
dp: cascodes, Via1 and Metal2 on the source stripes    0.0371
dp: Via2 between the plates and the bus                0.0248
dp: bus, Metal3 and Metal4, 1.5 um wide                0.0682
**dp, total**                                          **0.276**   under 0.3
dn: units, Via1, Metal2 fingers and plates             0.1455
dn: cascodes, Via1 and Metal2 on the source stripes    0.0371
dn: Via2 between the plates and the bus                0.0248
dn: bus, Metal3 and Metal4, 1.5 um wide                0.0682
**dn, total**                                          **0.276**   under 0.3
=====================================================  ==========  ==========

The two inputs differ because the ``gmn`` track lies one track higher in the band than ``gmp``,
so the Metal2 risers to it are longer and the path across its bottom plate is shorter. In both,
the unit stack is the largest part, and the 24 contacts to poly are the largest part of it.

Source return of the replicas
-----------------------------

The bias generators copy M1 and M1a through replicas whose sources must sit where the core's
sources sit. At tt the window of the IIP3 gain loses 1 dB for about 14 mV of auxiliary gate
drive, and M1a's current moves about 2 % per mV, so the macro holds the drop from the core's
source-return band to each replica source under 3 mV with the currents that flow there.

The macro's VSS pin is the band itself, continued in TopMetal2 down to the macro's bottom edge,
177 um wide. Each bias block has a TopMetal2 line of its own from its vss pin to the band's left
end, which carries only that block's bias current: down from the pin, across to the channel
between the leaves and the core, down the channel and onto the band (lna_bias_main 4 um wide,
lna_bias_aux 3.8 um wide). The enable logic has a third line, which no replica shares. Inside each
bias block, the replica's footer (lna_bias_main) or source (lna_bias_aux) has its own rail and via
stack up to the block's vss pin, and the other branches of the block join it only in the pin.

The currents are the largest of the five corners in the operating-point record (``make op``, all
at ff_hot): 763.7 uA through lna_bias_main's pin (450.2 uA of it in the main replica's footer) and
144.2 uA through lna_bias_aux's (22.8 uA of it in the auxiliary replica). The line is counted as
its squares of TopMetal2 in series, each piece from end to end, so its corners count twice. Each
leaf's script works out its own part from its pin to the replica's source stripes and writes it
into the leaf's sidecar (``build/gds/LEAF.json``), and the macro's script adds the line. Both print
their figures every time they draw, and stop with an error above their limits (1.5 mV in
lna_bias_main, 1.0 mV in lna_bias_aux, 3 mV from the band). To print them, run::

    make layout

The figures below were printed by ``make layout`` on the present layout.

=====================================================  ==========  ==========
Path and part                                          mV          Limit
=====================================================  ==========  ==========
M1r: line, 59.5 squares of TopMetal2 at 763.7 uA       0.500
M1r: lna_bias_main, pin to the footer MFR, 0.283 ohm   0.130
**M1r, band to replica source**                        **0.630**   under 3
M1c: line, as for M1r                                  0.500
M1c: lna_bias_main, pin to the footer MFC, 0.775 ohm   0.092
**M1c, band to replica source**                        **0.592**   under 3
M1a replica: line, 43.4 squares at 144.2 uA            0.069
M1a replica: lna_bias_aux, pin to source, 0.443 ohm    0.010
**M1a replica, band to replica source**                **0.079**   under 3
=====================================================  ==========  ==========

The current in the main replica's footer itself makes the 2 mV that its schematic allows for,
which is part of the circuit and not of the wiring.

Not counted
-----------

The gate poly itself and the contacts and Metal1 stripes inside the kit's devices are parts of
the device, not of the wiring, and are left out. The Metal1 rail of the source return is not
counted along its length, because its Via1 cuts run under every unit. The output buses are not
counted, because they lie in series with the cascode drains, which are current sources. Note that
the sign-off simulations do not see any of these resistances, because the extraction is
capacitance only.
