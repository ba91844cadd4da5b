* tinsel_front macro with its load tanks
.include circuits/lna_macro.spice
.include circuits/lna_load.spice

.subckt tinsel_front RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XMACRO RFIP RFIN OUTP OUTN IBIAS EN VDD VSS lna_macro
XLD OUTP OUTN VDD VSS lna_load
.ends tinsel_front
