tinsel-front small-signal gain and input match
.include circuits/tinsel_front.spice
.include benches/fixture.spice

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive

* antiphase unit EMFs, 50 ohm a side, so half the differential EMF is 1 V
VSP sp 0 dc 0 ac 1
VSN sn 0 dc 0 ac 1 180
RSP sp rfip 50
RSN sn rfin 50
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

.control
save v(sp) v(sn) v(rfip) v(rfin) v(outp) v(outn)
ac lin 2901 100meg 3g

* gain and differential input impedance
let gain = db(v(outp) - v(outn))
let idiff = ((v(sp) - v(rfip)) - (v(sn) - v(rfin))) / 100
let zdiff = (v(rfip) - v(rfin)) / idiff
let s11 = db((zdiff - 100) / (zdiff + 100))

* read the figures
meas ac gain_900 find gain at=900meg
meas ac s11_worst max s11 from=850meg to=950meg
meas ac gain_peak max gain
meas ac peak_freq max_at gain
let peak_mhz = peak_freq / 1e6
echo "gain_db = $&gain_900"
echo "s11_max_db = $&s11_worst"
echo "peak_mhz = $&peak_mhz"
.endc
.end
