* lna_bias_aux auxiliary gate bias
.subckt lna_bias_aux vbm vcas vba vdd enb vss
* tap of the main density: half a finger of M1 at VBM gives 50 uA
XMNA pa vbm vss vss sg13_lv_nmos w=0.72u l=0.13u ng=1

* PMOS mirror 10:3 down to 15 uA, behind a header that opens while asleep
* header 4u, 33 mV at the 65 uA of both legs
XMHA hv enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMPA0 pa pa hv vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMPA1 x pa hv vdd sg13_lv_pmos w=3u l=0.5u ng=1

* auxiliary replica: one 36u unit of M1a (a quarter of one half) at 15 uA, 0.42 uA/um, which puts
* VBA near 0.275 V, the peak of the window sweep at tt,
* cascoded from VCAS so that its drain sits where M1a's does; M2ar at 7 uA/um, near the
* cascodes' 10 uA/um, so its VGS and the drain below it match M2's
XM2AR x vcas ra vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1AR ra vba vss vss sg13_lv_nmos w=36u l=0.25u ng=8

* level shift: VBA sits a follower's VGS below x, because the cascode holds x well above VBA
* x carries the loop's dominant pole; the follower keeps VBA's pole near 100 MHz
XCX x vss cap_cmim w=26u l=26u
* follower 0.5u/0.5u and its sink, 0.3u at the main density on VBM: about 17 uA at tt, which
* gives the follower the gm for VBA's pole
XMS vdd x vba vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMSB vba vbm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* hold x low while asleep, 0.5u against the 15 uA leg while EN falls
XMXD x enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* decoupling, 0.5 pF: with the follower's 1/gm it keeps the RF on the auxiliary gate feeds off VBA
XCBA vba vss cap_cmim w=18u l=18u

* wiring
XCW1 x vss cparasitic c=5f
XCW2 vba vss cparasitic c=20f
.ends lna_bias_aux
