tinsel-front bias operating points from a settled transient
.include circuits/tinsel_front.spice
.include circuits/lna_gm.spice
.include circuits/lna_cascode.spice
.include circuits/lna_feedback.spice
.include circuits/lna_switch.spice
.include circuits/lna_bias_main.spice
.include circuits/lna_bias_aux.spice
.include circuits/lna_enable.spice
.include circuits/lna_load.spice
.include benches/fixture.spice

* tone EMF a side; records.op sets 25.15m (-25 dBm) for the run under tones
.param etone=0

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
* EN rises at 100 ns; records.op holds it high from the start under tones, as the twotone bench
VENB enb_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
XDRV enb_in en vdd bench_endrive

* antiphase tones at 880 and 920 MHz, 50 ohm a side
VSP1 sp1 0 sin(0 {etone} 880meg 0 0 0)
VSP2 sp sp1 sin(0 {etone} 920meg 0 0 0)
VSN1 sn1 0 sin(0 {etone} 880meg 0 0 180)
VSN2 sn sn1 sin(0 {etone} 920meg 0 0 180)
RSP sp rfip 50
RSN sn rfin 50
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

* Lower gmin, because the macro starts asleep, as in the power bench
.options method=gear reltol=1e-4 gmin=1e-15
.control
* probes, written by records.op
tran 1n 3u
set wr_singlescale
set wr_vecnames
wrdata op.txt probes
.endc
.end
