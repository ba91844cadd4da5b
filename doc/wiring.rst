Wiring resistance of the drawn core
===================================

The extraction of the core is capacitance only, so the resistances that matter are worked out
from the drawn shapes instead. The source return of M1 and M1a carries about 10.6 mA of both
halves, and a drop on it moves the weak-inversion auxiliary current. Each input path from its
port through Cin to the main gates adds its resistance in series with the 50 ohm source, and so
adds noise at the place where the noise figure is made. Each drain strap sits in series between
the M1 and M1a drains and the cascode sources.

The layout script works all of them out from the geometry it has just drawn and prints them each
time it writes the GDS. It stops with an error when the source return or an input path passes its
limit. The drain straps have no limit and are printed for reference. To print them, run::

    make layout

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
is counted across that plate to its centre. The bottom plate is counted from its centre down to
the Via4 array that joins it to the gate track. Along the track, each segment carries the current of the units beyond it, up to the
farthest unit of that half. The stack of one unit (Via2, the Metal2 risers, the Via1 cuts on the
gate bar and the contacts to poly) carries a sixth of the current, so it counts as a sixth.

The drain straps run over the transconductor array, one high and one low in each unit, so that
every drain stripe lands on its own strap through one Via1 and the drain nets never enter the
gate band. Each strap is Metal2, Metal3 and Metal4 in parallel over the array, 0.3 um wide, and
goes on in Metal3 and Metal4 alone over the cascodes of its own half. The straps change places
at the centre line, and the two M1a groups are placed with the halves swapped, so the two
straps are mirror images and give the same figure. The figure counts the whole drain current of
the half from the farthest unit of that half to the first cascode, which overstates it, because
the units and the cascodes are spread along the strap. Note that the sign-off simulations do
not see this resistance, because the extraction is capacitance only.

Results
-------

The figures below were printed by ``make layout`` on the present layout.

=====================================================  ==========  ==========
Path and part                                          Ohm         Limit
=====================================================  ==========  ==========
vss: 100 source stripe ends, Metal1                    0.0021
vss: Via1 to TopVia2 under the band                    0.0119
vss: band, 4.22 squares of Metal2 to TopMetal2         0.0220
**vss, total**                                         **0.036**   under 0.2
rfip: Cin top plate, 0.47 squares of TopMetal1         0.0084
rfip: Cin bottom plate, 1.04 squares of Metal5         0.0918
rfip: Via4 onto the gate track, 640 cuts               0.0141
rfip: gate track, Metal3 and Metal4, 5 um wide         0.0794
rfip: unit stack, shared by 6                          0.3289
**rfip, total**                                        **0.523**   under 1
rfin: Cin top plate, 0.47 squares of TopMetal1         0.0084
rfin: Cin bottom plate, 0.86 squares of Metal5         0.0758
rfin: Via4 onto the gate track, 640 cuts               0.0141
rfin: gate track, Metal3 and Metal4, 5 um wide         0.0715
rfin: unit stack, shared by 6                          0.3946
**rfin, total**                                        **0.564**   under 1
dp: strap over the array, 360 squares                  10.55
dp: strap to the first cascode, 34 squares             1.52
**dp, total**                                          **12.1**    none
dn: strap over the array, 360 squares                  10.55
dn: strap to the first cascode, 34 squares             1.52
**dn, total**                                          **12.1**    none
=====================================================  ==========  ==========

The two inputs differ because the ``gmn`` track lies one track higher in the band than ``gmp``,
so the Metal2 risers to it are longer and the path across its bottom plate is shorter. In both, the unit stack is the largest part. The gate
contacts and the Via1 cuts on the bar are what you would add first to lower it.

Not counted
-----------

The gate poly itself and the contacts inside the kit's devices are parts of the device, not of
the wiring, and are left out. The Metal1 rail of the source return is not counted along its length, because its Via1
cuts run under every unit.
