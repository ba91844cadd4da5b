tinsel-front gm'' residue of main plus auxiliary on the real bias
.include benches/fixture.spice

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en_pin vdd bench_endrive

* bias blocks as in the macro
XEN en_pin en enb pre preb vdd 0 lna_enable
XBM ibias vbm vcas vdd en 0 lna_bias_main
XBA vbm vcas vba vdd enb 0 lna_bias_aux

* both gates moved by the same drive about their bias, as the RF does through Cina
.param auxon=1
VSW drive 0 0
EGM gm vbm drive 0 1
BGA ga 0 v = auxon * (v(vba) + v(drive))

* transconductor under its cascode, drains held by the outputs at VDD
XGM gm gm ga ga dp dn 0 lna_gm
XCAS dp dn outp outn vcas 0 lna_cascode
VOP vdd outp 0
VON vdd outn 0

.control
save i(VOP) i(VON) v(vbm) v(vba) v(vcas)
op
print v(vbm) v(vba) v(vcas)
dc VSW -0.06 0.06 1m
let isum = i(VOP) + i(VON)

* sweep again with the auxiliary gates at VSS; the mismatch draw is kept
alterparam auxon=0
reset
dc VSW -0.06 0.06 1m
let imain = i(VOP) + i(VON)
let isum = dc1.isum
set wr_singlescale
set wr_vecnames
wrdata residue.txt isum imain
.endc
.end
