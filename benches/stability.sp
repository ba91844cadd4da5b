tinsel-front port impedances, 1 MHz to 20 GHz
.include circuits/tinsel_front.spice
.include benches/fixture.spice

* shared supply, bias and enable
VDD vdd 0 {vdd}
VENB enb_in 0 0
XREF1 ibias1 vdd bench_ibias
XREF2 ibias2 vdd bench_ibias
XREF3 ibias3 vdd bench_ibias
XREF4 ibias4 vdd bench_ibias
XDRV1 enb_in en1 vdd bench_endrive
XDRV2 enb_in en2 vdd bench_endrive
XDRV3 enb_in en3 vdd bench_endrive
XDRV4 enb_in en4 vdd bench_endrive

* The RF pins are AC-coupled inside the macro, so the open input needs a DC
* return. The pin current is sensed past it, so the return drops out of the figure.

* input, differential: unit current into RFIP, out of RFIN, outputs on 200 fF
IIP1 0 inp1 dc 0 ac 1
IIN1 0 inn1 dc 0 ac 1 180
RDP1 inp1 0 1g
RDN1 inn1 0 1g
VMP1 inp1 rfip1 0
VMN1 inn1 rfin1 0
CLP1 outp1 0 200f
CLN1 outn1 0 200f
XDUT1 rfip1 rfin1 outp1 outn1 ibias1 en1 vdd 0 tinsel_front

* input, common mode: unit current into each pin
IIP2 0 inp2 dc 0 ac 1
IIN2 0 inn2 dc 0 ac 1
RDP2 inp2 0 1g
RDN2 inn2 0 1g
VMP2 inp2 rfip2 0
VMN2 inn2 rfin2 0
CLP2 outp2 0 200f
CLN2 outn2 0 200f
XDUT2 rfip2 rfin2 outp2 outn2 ibias2 en2 vdd 0 tinsel_front

* output, differential: input on 50 ohm a side
RSP3 rfip3 0 50
RSN3 rfin3 0 50
IOP3 0 outp3 dc 0 ac 1
ION3 0 outn3 dc 0 ac 1 180
XDUT3 rfip3 rfin3 outp3 outn3 ibias3 en3 vdd 0 tinsel_front

* output, common mode
RSP4 rfip4 0 50
RSN4 rfin4 0 50
IOP4 0 outp4 dc 0 ac 1
ION4 0 outn4 dc 0 ac 1
XDUT4 rfip4 rfin4 outp4 outn4 ibias4 en4 vdd 0 tinsel_front

.control
save v(rfip1) v(rfin1) v(rfip2) v(rfin2) i(VMP1) i(VMN1) i(VMP2) i(VMN2) v(outp3) v(outn3) v(outp4) v(outn4)
ac dec 50 1meg 20g

* differential and common-mode resistance
let rin_dm = real((v(rfip1) - v(rfin1)) / ((i(VMP1) - i(VMN1)) / 2))
let rin_cm = real(((v(rfip2) + v(rfin2)) / 2) / (i(VMP2) + i(VMN2)))
let rout_dm = real((v(outp3) - v(outn3)) / 1)
let rout_cm = real(((v(outp4) + v(outn4)) / 2) / 2)

* report the span
let points = length(frequency)
let fstart_mhz = real(frequency[0]) / 1e6
let fstop_mhz = real(frequency[points - 1]) / 1e6
echo "sweep of $&points points from $&fstart_mhz MHz to $&fstop_mhz MHz"

* take the least values
let rin_dm_min = vecmin(rin_dm)
let rin_cm_min = vecmin(rin_cm)
let rout_dm_min = vecmin(rout_dm)
let rout_cm_min = vecmin(rout_cm)
let rin_min = (rin_dm_min + rin_cm_min - abs(rin_dm_min - rin_cm_min)) / 2
let rout_min = (rout_dm_min + rout_cm_min - abs(rout_dm_min - rout_cm_min)) / 2
echo "rin_min_ohm = $&rin_min"
echo "rout_min_ohm = $&rout_min"
echo "rin_dm_min_ohm = $&rin_dm_min"
echo "rin_cm_min_ohm = $&rin_cm_min"
echo "rout_dm_min_ohm = $&rout_dm_min"
echo "rout_cm_min_ohm = $&rout_cm_min"
.endc
.end
