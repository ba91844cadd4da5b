tinsel-front noise figure at 900 MHz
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
noise v(outp,outn) VSP lin 1 900meg 900meg
setplot noise1
let dut_psd = onoise_spectrum^2

* transfer from each side's EMF
* A save list ahead of .noise leaves it no data, so it comes only here.
save v(outp) v(outn)
ac lin 1 900meg 900meg
let gain_p = mag(v(outp) - v(outn))
alter VSP acmag=0
alter VSN acmag=1
ac lin 1 900meg 900meg
let gain_n = mag(v(outp) - v(outn))

* add the 290 K source and form the figure
let source_psd = 4 * 1.380649e-23 * 290 * 50 * (ac1.gain_p^2 + gain_n^2)
let dut_psd = noise1.dut_psd
let nf = 10 * log10((dut_psd + source_psd) / source_psd)
let gain_p_db = 20 * log10(ac1.gain_p)
let gain_n_db = 20 * log10(gain_n)
echo "side gains $&gain_p_db dB and $&gain_n_db dB, amplifier noise $&dut_psd V^2/Hz, source noise $&source_psd V^2/Hz"
echo "nf_db = $&nf"
.endc
.end
