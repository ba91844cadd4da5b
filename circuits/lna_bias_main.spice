* lna_bias_main replica bias for the main gates and cascodes
.subckt lna_bias_main ibias vbm vcas vdd en vss
* Reference input as a self-biased cascode mirror, so that MN's drain sits where MI's does and MN
* copies MI within 4.3 % at every corner (make op: 100.8 against 99.3 uA at tt, 106.2 against
* 101.9 uA at ff_hot, where MI keeps the least margin). The bare 1:1 mirror it replaces, with MN's
* drain at the PMOS diode, gave 108.6 uA at tt and 117.4 uA at ff_cold (make op on that circuit).
* RI 1 kohm: the cascode gates sit 0.1 V above MI's gate, which shares the stack's room between MI and
* MIC (make op, ff_hot: 25 and 77 mV of margin). The pin then sits at 0.72 V at ss_cold, and the
* bench's reference source gives 95 uA there.
XRI ibias ni vss rppd w=1u l=3.9u
* MIC and MNC 128u wide in weak inversion, for the least VGS under the pin
XMIC ni ibias di vss sg13_lv_nmos w=128u l=0.13u ng=32
* MI and MN at L 0.13u and 5.5 uA/um, because the short device's higher threshold leaves room for both
* devices of the stack. At 16 uA/um the pin sat 67 mV higher at ss_cold and the reference source
* gave 2 % less current there (93.1 against 95.1 uA, make op on both circuits), which cost 0.025 dB
* of noise figure at the worst condition of use (make levers)
XMI di ni si vss sg13_lv_nmos w=18u l=0.13u ng=6
XMFI si en vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* output side 1:1 into the PMOS diode, so the pin stays apart from VBM
XMNC pg ibias dn vss sg13_lv_nmos w=128u l=0.13u ng=32
XMN dn ni sn vss sg13_lv_nmos w=18u l=0.13u ng=6
XMFN sn en vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* PMOS mirror at 1 uA/um and L 1u in moderate inversion, long so that the legs at VBM follow the
* diode as VDD moves. The diode is 4.6 % narrower than each leg, so 419 uA go into the main replica;
* the extra main current bought 0.05 dB of noise figure at the worst condition of use (make levers).
* MP2, as narrow as the diode, feeds the VCAS branch with at most 100 uA (82 uA at tt, where MP2
* sits in triode, make op). MP0 and MP2 are drawn in 3.815 um fingers, the nearest to 91.6u on the
* 5 nm grid.
XMP0 pg pg vdd vdd sg13_lv_pmos w=91.56u l=1u ng=24
XMP1A vbm pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP1B vbm pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP1C vbm pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP1D vbm pg vdd vdd sg13_lv_pmos w=96u l=1u ng=24
XMP2 vcas pg vdd vdd sg13_lv_pmos w=91.56u l=1u ng=24

* main replica, one half scaled 1:12: M2r 40u over M1r of four of M1's own 1.435u fingers (5.74u,
* as drawn on the 5 nm grid) at the main density, diode-connected through the cascode so that its
* drain sits where M1's does; one finger at 100 uA spread the main gm'' by +-25 % over mismatch,
* because VBM sits where gm'' is steep
XM2R vbm vcas rs vss sg13_lv_nmos w=40u l=0.13u ng=16
XM1R rs vbm rf vss sg13_lv_nmos w=5.74u l=0.13u ng=4
* footer 160u wide so that its 2 mV drop barely moves the mirrored main current
XMFR rf en vss vss sg13_lv_nmos w=160u l=0.13u ng=32

* Cascode bias: M2c at the cascodes' 10 uA/um over M1c, a diode of M1's length in weak inversion,
* so the M1 drain follows M1's threshold and stays below VBM by M2r's saturation voltage. The drain
* sits at 0.53 V at tt and 0.49 V at ff_hot, with M2r 89 mV in saturation there (make op). At tt and
* both ss corners the branch asks for more than VDD and MP2 drops into triode: VCAS then sits 8 mV
* below VDD at ss_cold and the M1 drain at 0.43 V, as high as the 480 um cascode allows.
XM2C vcas vcas cs vss sg13_lv_nmos w=10u l=0.13u ng=4
XM1C cs cs cf vss sg13_lv_nmos w=10u l=0.13u ng=4
XMFC cf en vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* decoupling, 2 pF each: 88 ohm at 900 MHz, so the cascode gates sit at RF ground and the RF
* that the gate feeds carry back stays off the main replica
XCBM vbm vss cap_cmim w=36.5u l=36.5u
XCCAS vcas vss cap_cmim w=36.5u l=36.5u
.ends lna_bias_main
