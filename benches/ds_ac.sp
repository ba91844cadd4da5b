tinsel-front datasheet curves: gain and S11 from 500 MHz to 1.5 GHz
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
ac lin 501 500meg 1.5g

* gain and differential input impedance
let gain = db(v(outp) - v(outn))
let idiff = ((v(sp) - v(rfip)) - (v(sn) - v(rfin))) / 100
let zdiff = (v(rfip) - v(rfin)) / idiff
let s11 = db((zdiff - 100) / (zdiff + 100))

* figures at 900 MHz, then the curves
meas ac gain_900 find gain at=900meg
meas ac s11_900 find s11 at=900meg
echo "gain_900_db = $&gain_900"
echo "s11_900_db = $&s11_900"
let gain_db = gain
let s11_db = s11
set wr_singlescale
set wr_vecnames
wrdata ds_ac.txt gain_db s11_db
.endc
.end
