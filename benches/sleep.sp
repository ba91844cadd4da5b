tinsel-front leakage with EN low after a wake
.include circuits/tinsel_front.spice
.include benches/fixture.spice

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias

* EN low at the operating point, high from 50 ns to 1050 ns
VENB enb_in 0 pwl(0 {vdd} 50n {vdd} 51n 0 1050n 0 1051n {vdd})
XDRV enb_in en vdd bench_endrive

* RF port at rest, 50 ohm a side, and the mixer load
RSP rfip 0 50
RSN rfin 0 50
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

.options method=gear reltol=1e-4
.control
save i(VDD) v(en)
tran 1n 3u

* average the whole supply current once the sleep has settled
meas tran idd_sleep avg i(VDD) from=2.5u to=3u
let ileak_ua = -idd_sleep*1e6
echo "ileak_ua = $&ileak_ua"
.endc
.end
