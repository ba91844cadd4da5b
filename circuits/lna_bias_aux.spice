* lna_bias_aux auxiliary gate bias
.subckt lna_bias_aux vbm vcas vba vdd enb vss
* tap of the main density: half a finger of M1 at VBM, 51.5 uA at tt (make op)
XMNA pa vbm vss vss sg13_lv_nmos w=0.72u l=0.13u ng=1

* PMOS mirror 10:4 into w, behind a header that opens while asleep
* header 20u, 7 mV at tt (make op)
XMHA hv enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
* 1.2 uA/um at L 1u, so that XMPA1 keeps 141 mV of margin with w at 0.79 V at ss_cold (make op).
* The ratio sets VBA: 10:3 put it 11 mV below the window's peak at tt (make window).
* XMPA0 is drawn in XMPA1's 4 um fingers, so that the two interdigitate in one row.
XMPA0 pa pa hv vdd sg13_lv_pmos w=40u l=1u ng=10
XMPA1 w pa hv vdd sg13_lv_pmos w=16u l=1u ng=4

* auxiliary replica: one 36u unit of M1a, cascoded from VCAS so that its drain sits where M1a's does
* (make op, tt: 0.496 V against 0.528 V, and 17.5 uA against 18.2 uA in each M1a unit)
XM1AR ra vba vss vss sg13_lv_nmos w=36u l=0.25u ng=8
* M2ar at 8 uA/um, near the cascodes' 10 uA/um, so that its VGS matches M2's
XM2AR x vcas ra vss sg13_lv_nmos w=2u l=0.13u ng=1

* Turn the replica current twice and sink it from w, so that the cascode drain x sits only one PMOS
* VSG below VDD and w is free to sit a follower's VGS above VBA. A sink on VBA itself would have
* only VBA across it, 0.19 V at ff_hot, which is about its saturation voltage in weak inversion.
* PMOS 40u at L 0.5u: x at 0.61 V leaves M2ar 67 mV of margin at ss_cold (make op)
XMPR0 x x vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMPR1 y x vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
XMNR0 y y vss vss sg13_lv_nmos w=10u l=1u ng=2
XMNR1 w y vss vss sg13_lv_nmos w=10u l=1u ng=2

* w carries the loop's dominant pole. 2 pF holds 59 degrees of phase margin at ff, -40 C, high
* rppd and low cap_cmim, where 1 pF left 42 degrees against the second pole at VBA (loop_aux)
XCW w vss cap_cmim w=36.5u l=36.5u

* Level shift: a follower at L 1u in weak inversion, the least VGS of the lv devices (0.40 V at
* ss_cold, make op), over a 40 kohm rppd tail (5 to 9 uA). A current sink in place of the tail
* sat in triode at VBA.
XMS vdd w vba vss sg13_lv_nmos w=10u l=1u ng=2
XRS vba vss vss rppd w=0.5u l=77u

* hold w low while asleep, so the follower stays off against the VBA pull-down
XMWD w enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* hold the header node and the mirror gate low while asleep, when the header and MNA are both off
XMHD hv enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPD pa enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* decoupling, 0.5 pF
XCBA vba vss cap_cmim w=18u l=18u
.ends lna_bias_aux
