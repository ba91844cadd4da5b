* lna_macro drawn hard macro
.include circuits/lna_core.spice
.include circuits/lna_bias_main.spice
.include circuits/lna_bias_aux.spice
.include circuits/lna_enable.spice

.subckt lna_macro RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XCORE RFIP RFIN OUTP OUTN vbm vcas vba VDD enable_b pre_b VSS lna_core
XBM IBIAS vbm vcas VDD enable VSS lna_bias_main
XBA vbm vcas vba VDD enable_b VSS lna_bias_aux
XEN EN enable enable_b pre pre_b VDD VSS lna_enable
.ends lna_macro
