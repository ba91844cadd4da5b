* lna_gm main and auxiliary transconductor
.subckt lna_gm gmp gmn gap gan dp dn vss
* main M1, positive half: 6 units of 11.48u in 1.435u fingers, 68.9 um for 4.8 mA at VGS near 0.75 V (gm/ID 6, gm'' negative)
* 11.48u as drawn, because 11.5u over 8 fingers is off the 5 nm grid and the kit's cell draws 1.435u fingers
XM1P1 dp gmp vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1P2 dp gmp vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1P3 dp gmp vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1P4 dp gmp vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1P5 dp gmp vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1P6 dp gmp vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8

* main M1, negative half
XM1N1 dn gmn vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1N2 dn gmn vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1N3 dn gmn vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1N4 dn gmn vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1N5 dn gmn vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8
XM1N6 dn gmn vss vss sg13_lv_nmos w=11.48u l=0.13u ng=8

* auxiliary M1a, positive half: 4 units of 36u at L 0.25u, 144 um whose gm'' peak near VGS 0.25 V cancels M1's
* L of 0.25u halves the DIBL of minimum length for little more gate capacitance in weak inversion
XM1AP1 dp gap vss vss sg13_lv_nmos w=36u l=0.25u ng=8
XM1AP2 dp gap vss vss sg13_lv_nmos w=36u l=0.25u ng=8
XM1AP3 dp gap vss vss sg13_lv_nmos w=36u l=0.25u ng=8
XM1AP4 dp gap vss vss sg13_lv_nmos w=36u l=0.25u ng=8

* auxiliary M1a, negative half
XM1AN1 dn gan vss vss sg13_lv_nmos w=36u l=0.25u ng=8
XM1AN2 dn gan vss vss sg13_lv_nmos w=36u l=0.25u ng=8
XM1AN3 dn gan vss vss sg13_lv_nmos w=36u l=0.25u ng=8
XM1AN4 dn gan vss vss sg13_lv_nmos w=36u l=0.25u ng=8
.ends lna_gm
