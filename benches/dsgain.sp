tinsel-front IIP3 with and without the auxiliary, side by side
.include circuits/tinsel_front.spice
.include benches/fixture.spice

* the same cells with VBA tied to VSS, so the input network is unchanged
.subckt tinsel_front_auxoff RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XCORE RFIP RFIN OUTP OUTN vbm vcas VSS VDD enable_b pre_b VSS lna_core
XBM IBIAS vbm vcas VDD enable VSS lna_bias_main
XBA vbm vcas VSS VDD enable_b VSS lna_bias_aux
XEN EN enable enable_b pre pre_b VDD VSS lna_enable
XLD OUTP OUTN VDD VSS lna_load
.ends tinsel_front_auxoff

.param etone=25.15m
VDD vdd 0 {vdd}
VENB enb_in 0 0

* macro as built
XREF1 ibias1 vdd bench_ibias
XDRV1 enb_in en1 vdd bench_endrive
VSP1 sp1 0 sin(0 {etone} 880meg 0 0 0)
VSP2 sp sp1 sin(0 {etone} 920meg 0 0 0)
VSN1 sn1 0 sin(0 {etone} 880meg 0 0 180)
VSN2 sn sn1 sin(0 {etone} 920meg 0 0 180)
RSP1 sp rfip1 50
RSN1 sn rfin1 50
CLP1 outp1 0 200f
CLN1 outn1 0 200f
XDUT rfip1 rfin1 outp1 outn1 ibias1 en1 vdd 0 tinsel_front

* auxiliary gates grounded, same sources
XREF2 ibias2 vdd bench_ibias
XDRV2 enb_in en2 vdd bench_endrive
RSP2 sp rfip2 50
RSN2 sn rfin2 50
CLP2 outp2 0 200f
CLN2 outn2 0 200f
XOFF rfip2 rfin2 outp2 outn2 ibias2 en2 vdd 0 tinsel_front_auxoff

* Integrate with trap at a fixed 25 ps step and read IIP3 from 125 to 175 ns, which kept every
* figure within 0.05 dB of gear at 10 ps read from 250 to 350 ns. Gear at 20 ps moved IIP3 by 0.25 dB,
* and a step that the truncation check cuts now and then raises IM3 by 10 dB or more. IIP3 over this
* window still sits about 0.04 dB below its settled value at tt while the gate feeds settle under
* the tones, so the window must not start earlier (Two-tone time step and span).
.options method=trap reltol=1e-4 vntol=1n abstol=1e-13
.control
save v(outp1) v(outn1) v(outp2) v(outn2)
tran 25p 175n 0 25p
let vod = v(outp1) - v(outn1)
let vod_off = v(outp2) - v(outn2)
set wr_singlescale
set wr_vecnames
wrdata dsgain.txt vod vod_off
.endc
.end
