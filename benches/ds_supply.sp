tinsel-front datasheet curves: supply to differential output from 1 MHz to 1 GHz
.include circuits/tinsel_front.spice
.include benches/fixture.spice

VDD vdd 0 dc {vdd} ac 1
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive

* RF port at rest, 50 ohm a side, and the mixer load
RSP rfip 0 50
RSN rfin 0 50
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

.control
save v(vdd) v(outp) v(outn)
ac dec 40 1meg 1g

* differential output over the supply ripple
let psrr_db = db((v(outp) - v(outn)) / v(vdd))
meas ac psrr_10 find psrr_db at=10meg
meas ac psrr_100 find psrr_db at=100meg
echo "psrr_10mhz_db = $&psrr_10"
echo "psrr_100mhz_db = $&psrr_100"
set wr_singlescale
set wr_vecnames
wrdata ds_supply.txt psrr_db
.endc
.end
