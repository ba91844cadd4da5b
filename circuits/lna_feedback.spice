* lna_feedback input network and shunt feedback
.subckt lna_feedback rfip rfin outp outn gmp gmn gap gan vbm vba vss
* input coupling, 8 pF: 22 ohm at 900 MHz in series with the 50 ohm match
XCINP rfip gmp cap_cmim w=73u l=73u
XCINN rfin gmn cap_cmim w=73u l=73u

* shunt feedback Rf, 450 ohm (1.6 squares of 2u): its noise current sets a quarter of the noise
* figure, which missed 5 dB at ff_hot with 293 ohm and at ss_hot with 400 ohm
XRFP outp fbp vss rppd w=2u l=3.15u
XRFN outn fbn vss rppd w=2u l=3.15u

* series Cf, 4 pF: blocks the output's DC level from the gate and is 44 ohm beside Rf at 900 MHz
XCFP fbp gmp cap_cmim w=51.6u l=51.6u
XCFN fbn gmn cap_cmim w=51.6u l=51.6u

* auxiliary coupling Cina from the main gate, 2 pF against about 0.15 pF of M1a gate,
* so both gates see one RF voltage up to a real ratio near 0.93
XCAP gmp gap cap_cmim w=36.5u l=36.5u
XCAN gmn gan cap_cmim w=36.5u l=36.5u

* main gate feed Rbm, 2.4 kohm: 42 ns with the 17.5 pF on each gate, and 0.1 dB of noise beside 50 ohm
XRBMP vbm gmp vss rppd w=1u l=9u
XRBMN vbm gmn vss rppd w=1u l=9u

* auxiliary gate feed Rba, 19 kohm: 42 ns with Cina, and a pole at 4 MHz below the 40 MHz tone spacing
XRBAP vba gap vss rppd w=0.5u l=38u
XRBAN vba gan vss rppd w=0.5u l=38u

* gate and feedback wiring
XCGP gmp vss cparasitic c=20f
XCGN gmn vss cparasitic c=20f
XCAGP gap vss cparasitic c=10f
XCAGN gan vss cparasitic c=10f
XCFBP fbp vss cparasitic c=10f
XCFBN fbn vss cparasitic c=10f
.ends lna_feedback
