* lna_load output tanks
.subckt lna_load outp outn vdd vss
* lumped coil, 12 nH with Q of 10 at 900 MHz (6.79 ohm): 680 ohm of parallel loss sets the load
LP vdd tp 12n
RP tp outp 6.79
LN vdd tn 12n
RN tn outn 6.79

* tuning capacitor, 2.36 pF: with the cascode drain, Rf, Cf and the 200 fF mixer gate it resonates
* 12 nH at 900 MHz (2 pF put the gain peak at 968 MHz)
XCTP outp vss cap_cmim w=39.7u l=39.7u
XCTN outn vss cap_cmim w=39.7u l=39.7u
.ends lna_load
