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

.options method=gear reltol=1e-5 vntol=1n abstol=1e-13
.control
save v(outp) v(outn)
tran 10p 350n 0 10p
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt vod
.endc
.end
