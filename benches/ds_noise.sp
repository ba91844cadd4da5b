tinsel-front datasheet curves: noise figure from 500 MHz to 1.5 GHz
.include circuits/tinsel_front.spice
.include benches/fixture.spice

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive

* The source resistors are noiseless, because the circuit runs at the corner's
* temperature while the noise figure refers to a source at 290 K. Their noise
* is added below from each side's transfer to the output.
VSP sp 0 dc 0 ac 1
VSN sn 0 dc 0 ac 0
RSP sp rfip 50 noisy=0
RSN sn rfin 50 noisy=0
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front

.control
* output noise of the amplifier alone
noise v(outp,outn) VSP lin 101 500meg 1.5g
setplot noise1
let dut_psd = onoise_spectrum^2

* transfer from each side's EMF on the same grid
* A save list ahead of .noise leaves it no data, so it comes only here.
save v(outp) v(outn)
ac lin 101 500meg 1.5g
set pside = $curplot
let gain_p = mag(v(outp) - v(outn))
alter VSP acmag=0
alter VSN acmag=1
ac lin 101 500meg 1.5g
let gain_n = mag(v(outp) - v(outn))

* add the 290 K source and form the figure
let source_psd = 4 * 1.380649e-23 * 290 * 50 * ({$pside}.gain_p^2 + gain_n^2)
let dut_psd = noise1.dut_psd
let nf_db = 10 * log10((dut_psd + source_psd) / source_psd)
meas ac nf_900 find nf_db at=900meg
echo "nf_900_db = $&nf_900"
set wr_singlescale
set wr_vecnames
wrdata ds_noise.txt nf_db
.endc
.end
