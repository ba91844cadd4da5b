* lna_bias_main replica bias for the main gates and cascodes
.subckt lna_bias_main ibias vbm vcas vdd en vss
* input diode for the 100 uA reference; L 1u, because MN's drain swings with VDD and at L 0.5u
* its channel-length modulation moved the main current by -11 % at ss_hot and +12 % at ff_hot
XMI ibias ibias si vss sg13_lv_nmos w=16u l=1u ng=4
* footer, 6 mV at 100 uA, and the same drop under MN keeps the mirror 1:1
XMFI si en vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* NMOS mirror 1:1 into the PMOS diode, so the pin stays apart from VBM
XMN pg ibias sn vss sg13_lv_nmos w=16u l=1u ng=4
XMFN sn en vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* PMOS mirror at 1 uA/um and L 1u, near weak inversion for the least saturation voltage, and
* long so that the legs at VBM follow the diode as VDD moves: 400 uA into the main replica and
* a nominal 100 uA into VCAS
XMP0 pg pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP1A vbm pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP1B vbm pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP1C vbm pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP1D vbm pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP2 vcas pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24

* main replica, one half scaled 1:12: M2r 40u over M1r of four 1.4375u fingers of M1 at the main
* density, diode-connected through the cascode so that its drain sits where M1's does; one finger
* at 100 uA spread the main gm'' by +-25 % over mismatch, because VBM sits where gm'' is steep
XM2R vbm vcas rs vss sg13_lv_nmos w=40u l=0.13u ng=16
XM1R rs vbm rf vss sg13_lv_nmos w=5.75u l=0.13u ng=4
* footer 160u wide so that its 2 mV drop barely moves the mirrored main current
XMFR rf en vss vss sg13_lv_nmos w=160u l=0.13u ng=32

* cascode bias: diode M2c near the cascodes' 10 uA/um on 6.5 kohm asks for more than VDD allows,
* so MP2 sits at about 0.09 V and gives 82 uA at tt, and VCAS stays about 0.1 V below VDD at every
* corner. That keeps the M1 drain at 0.42 to 0.63 V, the highest the headroom gives, because at
* 0.4 V the auxiliary bought only 3 dB of IIP3. Both replicas hang from the same VCAS, so their
* drains still sit where M1's and M1a's do.
XM2C vcas vcas cs vss sg13_lv_nmos w=10u l=0.13u ng=4
XRC cs cf vss rppd w=1u l=25u
* footer, 5 mV at 82 uA
XMFC cf en vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* decoupling, 2 pF each: 88 ohm at 900 MHz, so the cascode gates sit at RF ground and the RF
* that the gate feeds carry back stays off the main replica
XCBM vbm vss cap_cmim w=36.5u l=36.5u
XCCAS vcas vss cap_cmim w=36.5u l=36.5u

* wiring
XCW1 pg vss cparasitic c=10f
XCW2 vbm vss cparasitic c=20f
XCW3 vcas vss cparasitic c=20f
.ends lna_bias_main
