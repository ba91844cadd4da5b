tinsel-front gm'' of M1, M1a and their sum, positive half of lna_gm
.include circuits/lna_gm.spice

* gate biases and drain voltage, replaced by records.curves
.param vbm=0.775 vba=0.273 vdrain=0.5

* one gate offset for both devices
VSWEEP sweep 0 0
VGM gmain sweep {vbm}
VGA gaux sweep {vba}

* drains held by ideal sources
VDM dmain 0 {vdrain}
VDA daux 0 {vdrain}
VDS dsum 0 {vdrain}
VDN dneg 0 {vdrain}

* M1 alone, M1a alone and both, with the negative halves off
XMAIN gmain 0 0 0 dmain dneg 0 lna_gm
XAUX 0 0 gaux 0 daux dneg 0 lna_gm
XSUM gmain 0 gaux 0 dsum dneg 0 lna_gm

* The PSP model has internal nodes, so the default reltol leaves steps
* of a part in 1e3 in the drain current that show up as spikes in gm''.
.options reltol=1e-7 abstol=1e-15

.control
save i(VDM) i(VDA) i(VDS)
dc VSWEEP -0.23 0.23 1m
set wr_singlescale
set wr_vecnames
wrdata curves.txt i(VDM) i(VDA) i(VDS)
.endc
.end
