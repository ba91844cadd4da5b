tinsel-front ringing after input and supply kicks
.include circuits/tinsel_front.spice
.include benches/fixture.spice

* supply with a 10 mV step at 400 ns
VDD vdd_dc 0 {vdd}
VKICK vdd vdd_dc pwl(0 0 400n 0 401n 10m)
XREF ibias vdd bench_ibias

* EN high from the operating point
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive

* RF port at rest, 50 ohm a side, and the mixer load
RSP rfip 0 50
RSN rfin 0 50
CLP outp 0 200f
CLN outn 0 200f

* common-mode impulse at 100 ns into both pins, 1 mA peak over 1 ns
ICMP 0 rfip pwl(0 0 100n 0 100.5n 1m 101n 0)
ICMN 0 rfin pwl(0 0 100n 0 100.5n 1m 101n 0)

* Kick the differential mode last, because its slow tail through the gate feeds
* would otherwise still show in the differential output after the later events.
IDM rfin rfip pwl(0 0 700n 0 700.5n 1m 701n 0)

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(en) v(vdd)

* resolve the 900 MHz tank with about 20 points a cycle
tran 50p 760n 0 50p

* check that the pin stayed high throughout
meas tran vdd_v find v(vdd) at=20n
meas tran en_wake_v min v(en) from=0 to=760n

* Write no waveform with EN low, so that the post script fails rather than
* judging a macro that was asleep.
if en_wake_v > 0.9*vdd_v
  let vod = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn))/2
  set wr_singlescale
  set wr_vecnames
  wrdata kick.txt vod vcm
else
  echo "kick: EN pin fell below its wake level, no waveform written"
end
.endc
.end
