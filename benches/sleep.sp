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

* Lower gmin, because the macro starts asleep, where nodes between stacked off devices are
* held only by leakage, and at ss_cold gmin stepping stops short of the default 1e-12 S.
.options method=gear reltol=1e-4 gmin=1e-15
.control
save i(VDD) v(en) v(vdd)
tran 1n 3u

* check that the pin itself went high for the wake and low for the sleep
meas tran vdd_v find v(vdd) at=20n
meas tran en_wake_v min v(en) from=60n to=1040n
meas tran en_sleep_v max v(en) from=1060n to=3u

* average the whole supply current once the sleep has settled
meas tran idd_sleep avg i(VDD) from=2.5u to=3u
if en_wake_v > 0.9*vdd_v & en_sleep_v < 0.1*vdd_v
  let ileak_ua = -idd_sleep*1e6
  echo "ileak_ua = $&ileak_ua"
else
  echo "sleep: EN pin missed its wake or sleep level, no leakage figure"
end
.endc
.end
