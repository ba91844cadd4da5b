* lna_switch sleep pull-downs and wake-up charge legs
.subckt lna_switch vbm vcas vba gmp gmn gap gan vdd enb preb vss
* Pull-downs on every bias node and gate while asleep, none carrying the reference current.
* At 0.1 V and full gate drive 2u sinks 270 uA (about 370 ohm), 1u 130 uA and 0.5u 60 uA at tt.
* VBM and VCAS with their 2 pF decaps, about 1 ns
XMDBM vbm enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMDCAS vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* VBA with its 0.5 pF
XMDBA vba enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* main gates, about 14 pF of Cin, Cf and Cina each, about 11 ns
XMDGP gmp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDGN gmn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* auxiliary gates, Cina and M1a, about 4 ns
XMDAP gap enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDAN gan enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Charge legs during pre, long PMOS as current sources from VDD: 29 uA into VBM beside the
* replica's 400 uA and 10 uA into VCAS beside MP2 (23 and 8 uA at ss_cold), small enough that
* VBM never passes its final value before the pulse ends, and VCAS passes it by 4 mV at tt and
* 14 mV at ff_hot.
* VBA has no leg, because the main gates' rise couples through Cina into the auxiliary gates and
* back through Rba into VBA, which already carries VBA past its final value; a 0.15 um leg there
* took VBA 70 mV past it at tt and lengthened the wake from 90 to 146 ns.
XMCBM vbm preb vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMCCAS vcas preb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
.ends lna_switch
