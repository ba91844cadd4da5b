* tinsel_front macro
.include lna_core.spice

.subckt tinsel_front RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XCORE RFIP RFIN OUTP OUTN vbm vcas vba VDD enb preb VSS lna_core
XBM IBIAS vbm vcas VDD en VSS lna_bias_main
XBA vbm vcas vba VDD enb VSS lna_bias_aux
XEN EN en enb pre preb VDD VSS lna_enable
XLD OUTP OUTN VDD VSS lna_load
.ends tinsel_front
