* lna_switch sleep pull-downs and wake-up charge legs
.subckt lna_switch vbm vcas vba gmp gmn gap gan vdd enb preb vss
* pull-downs on every bias node and gate while asleep, none carrying the reference current
XMDBM vbm enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMDCAS vcas enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMDBA vba enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDGP gmp enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDGN gmn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDAP gap enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDAN gan enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* charge legs during pre, long PMOS as current sources from VDD
XMCBM vbm preb vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMCCAS vcas preb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
XMCBA vba preb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
.ends lna_switch
