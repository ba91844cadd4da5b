tinsel-front two-tone intermodulation, 880 and 920 MHz at -25 dBm each
.include circuits/tinsel_front.spice
.include benches/fixture.spice

* tone EMF a side: 25.1 mV is -25 dBm available from the 100 ohm differential port
.param etone=25.15m

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive

* antiphase sources, 50 ohm a side
VSP1 sp1 0 sin(0 {etone} 880meg 0 0 0)
VSP2 sp sp1 sin(0 {etone} 920meg 0 0 0)
VSN1 sn1 0 sin(0 {etone} 880meg 0 0 180)
VSN2 sn sn1 sin(0 {etone} 920meg 0 0 180)
RSP sp rfip 50
RSN sn rfin 50
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

* Integrate with trap at a fixed 25 ps step and read IIP3 from 125 to 175 ns, which kept every
* figure within 0.05 dB of gear at 10 ps read from 250 to 350 ns. Gear at 20 ps moved IIP3 by 0.25 dB,
* and a step that the truncation check cuts now and then raises IM3 by 10 dB or more. IIP3 over this
* window still sits about 0.04 dB below its settled value at tt while the gate feeds settle under
* the tones, so the window must not start earlier (Two-tone time step and span).
.options method=trap reltol=1e-4 vntol=1n abstol=1e-13
.control
save v(outp) v(outn)
tran 25p 175n 0 25p
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt vod
.endc
.end
