tinsel-front datasheet curves: one 900 MHz tone of swept power, every node written for the terminal voltages of each MOS device
.include circuits/tinsel_front.spice
.include benches/fixture.spice

* available power from the 100 ohm differential port (--at pin_dbm), and the tone EMF a side
* that delivers it into a matched port
.param pin={pin_dbm}
.param etone={sqrt(0.2*pow(10, pin/10))}

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive

* antiphase source, 50 ohm a side
VSP sp 0 sin(0 {etone} 900meg 0 0 0)
VSN sn 0 sin(0 {etone} 900meg 0 0 180)
RSP sp rfip 50
RSN sn rfin 50
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

.options method=trap reltol=1e-4 vntol=1n abstol=1e-13
.control
* Keep every node, so that the terminals of each device can be read after the run. 300 ns
* holds the tone's onset and at least 100 ns after the gate feeds have settled.
tran 25p 300n 0 25p
set filetype=binary
write ds_amax.raw
meas tran emf_peak max v(sp)
echo "emf_peak_v = $&emf_peak"
.endc
.end
