* lna_cascode common-gate pair
.subckt lna_cascode dp dn outp outn vcas vss
* M2, positive half: 10 units of 48u, 480 um, so that 1/gm2 holds the M1 drain low at 900 MHz and
* at the 40 MHz difference tone, and VGS2 near 0.58 V leaves M1 about 0.5 V of drain at tt
* (at 240 um and 0.4 V of drain the auxiliary bought only 3 dB of IIP3)
* one unit of 8 fingers over each M1 and M1a unit of its half in the drawn core, fingers of 6u
XM2P1 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P2 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P3 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P4 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P5 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P6 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P7 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P8 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P9 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2P10 outp vcas dp vss sg13_lv_nmos w=48u l=0.13u ng=8

* M2, negative half
XM2N1 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N2 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N3 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N4 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N5 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N6 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N7 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N8 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N9 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
XM2N10 outn vcas dn vss sg13_lv_nmos w=48u l=0.13u ng=8
.ends lna_cascode
