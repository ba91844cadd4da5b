tinsel-front supply current, enabled, no signal
.include circuits/tinsel_front.spice
.include benches/fixture.spice

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
VENB enb_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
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
save i(VDD) v(en) v(xdut.xmacro.vbm) v(xdut.xmacro.vcas) v(xdut.xmacro.vba)
tran 1n 3u
meas tran idd_avg avg i(VDD) from=2.5u to=3u
meas tran vbm_final find v(xdut.xmacro.vbm) at=3u
meas tran vcas_final find v(xdut.xmacro.vcas) at=3u
meas tran vba_final find v(xdut.xmacro.vba) at=3u
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
echo "vbm_v = $&vbm_final"
echo "vcas_v = $&vcas_final"
echo "vba_v = $&vba_final"
.endc
.end
