* lna_cascode common-gate pair
.subckt lna_cascode dp dn outp outn vcas vss
* M2, positive half: 16 units of 30u, 480 um, so that 1/gm2 holds the M1 drain low at 900 MHz and
* at the 40 MHz difference tone, and VGS2 near 0.58 V leaves M1 about 0.5 V of drain at tt
* (at 240 um and 0.4 V of drain the auxiliary bought only 3 dB of IIP3)
XM2P1 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P2 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P3 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P4 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P5 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P6 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P7 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P8 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P9 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P10 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P11 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P12 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P13 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P14 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P15 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2P16 outp vcas dp vss sg13_lv_nmos w=30u l=0.13u ng=12

* M2, negative half
XM2N1 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N2 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N3 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N4 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N5 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N6 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N7 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N8 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N9 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N10 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N11 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N12 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N13 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N14 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N15 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
XM2N16 outn vcas dn vss sg13_lv_nmos w=30u l=0.13u ng=12
.ends lna_cascode
