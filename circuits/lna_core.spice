* lna_core drawn core
.include circuits/lna_gm.spice
.include circuits/lna_cascode.spice
.include circuits/lna_feedback.spice
.include circuits/lna_switch.spice

.subckt lna_core rfip rfin outp outn vbm vcas vba vdd enb preb vss
XGM gmp gmn gap gan dp dn vss lna_gm
XCAS dp dn outp outn vcas vss lna_cascode
XFB rfip rfin outp outn gmp gmn gap gan vbm vba vss lna_feedback
XSW vbm vcas vba gmp gmn gap gan vdd enb preb vss lna_switch
.ends lna_core
