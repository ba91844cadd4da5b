* tinsel_front macro
.include circuits/lna_core.spice
.include circuits/lna_bias_main.spice
.include circuits/lna_bias_aux.spice
.include circuits/lna_enable.spice
.include circuits/lna_load.spice

.subckt tinsel_front RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XCORE RFIP RFIN OUTP OUTN vbm vcas vba VDD enable_b pre_b VSS lna_core
XBM IBIAS vbm vcas VDD enable VSS lna_bias_main
XBA vbm vcas vba VDD enable_b VSS lna_bias_aux
XEN EN enable enable_b pre pre_b VDD VSS lna_enable
XLD OUTP OUTN VDD VSS lna_load
.ends tinsel_front
