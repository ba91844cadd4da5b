tinsel-front wake-up, cold and after a short sleep, 900 MHz tone at -30 dBm
.include circuits/tinsel_front.spice
.include benches/fixture.spice

* tone EMF a side: 14.14 mV is -30 dBm available from the 100 ohm differential port
.param etone=14.14m

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias

* EN low at the operating point, wake at 50 ns, sleep 60 ns from 1490 ns, wake again at 1550 ns
* Each wake holds the 1000 ns limit plus the post script's 400 ns flat span, with about 40 ns to spare.
VENB enb_in 0 pwl(0 {vdd} 50n {vdd} 51n 0 1490n 0 1491n {vdd} 1550n {vdd} 1551n 0)
XDRV enb_in en vdd bench_endrive

* antiphase source, 50 ohm a side
VSP sp 0 sin(0 {etone} 900meg 0 0 0)
VSN sn 0 sin(0 {etone} 900meg 0 0 180)
RSP sp rfip 50
RSN sn rfin 50
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

* Lower gmin, because the macro starts asleep, where nodes between stacked off devices are
* held only by leakage, and at ss_cold gmin stepping stops short of the default 1e-12 S.
.options method=gear reltol=1e-4 gmin=1e-15
.control
save v(outp) v(outn) v(sp) v(sn) v(en) v(vdd)

* hold about 20 points per RF cycle
tran 55p 3u 0 55p

* check that the pin itself went low for each sleep and high for each wake
meas tran vdd_v find v(vdd) at=20n
meas tran en_sleep1_v max v(en) from=0 to=45n
meas tran en_wake1_v min v(en) from=60n to=1480n
meas tran en_sleep2_v max v(en) from=1500n to=1545n
meas tran en_wake2_v min v(en) from=1560n to=3u

* Write no waveform when EN missed a level, so that the post script fails
* rather than timing edges of a pin that never slept.
let low = 0.1*vdd_v
let high = 0.9*vdd_v
if en_sleep1_v < low & en_sleep2_v < low & en_wake1_v > high & en_wake2_v > high
  let vod = v(outp) - v(outn)
  let vemf = v(sp) - v(sn)
  let en = v(en)
  set wr_singlescale
  set wr_vecnames
  wrdata wakeup.txt vod vemf en
else
  echo "wakeup: EN pin missed its sleep or wake level, no waveform written"
end
.endc
.end
