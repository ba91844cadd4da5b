tinsel-front two-tone IIP3 with the auxiliary gate bias forced
.include circuits/tinsel_front.spice
.include circuits/lna_gm.spice
.include circuits/lna_cascode.spice
.include circuits/lna_feedback.spice
.include circuits/lna_switch.spice
.include circuits/lna_bias_main.spice
.include circuits/lna_enable.spice
.include circuits/lna_load.spice
.include benches/fixture.spice

* auxiliary gate bias, replaced by records.window
.param vba_drive=0.273

* the same cells with an ideal source on VBA in place of lna_bias_aux
.subckt tinsel_front_vba RFIP RFIN OUTP OUTN IBIAS EN VDD VSS
XCORE RFIP RFIN OUTP OUTN vbm vcas vba VDD enable_b pre_b VSS lna_core
XBM IBIAS vbm vcas VDD enable VSS lna_bias_main
VBA vba VSS {vba_drive}
XEN EN enable enable_b pre pre_b VDD VSS lna_enable
XLD OUTP OUTN VDD VSS lna_load
.ends tinsel_front_vba

* tone EMF a side: 25.15 mV is -25 dBm available from the 100 ohm differential port
.param etone=25.15m

VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive

* antiphase sources, 50 ohm a side
VSP1 sp1 0 sin(0 {etone} 880meg 0 0 0)
VSP2 sp sp1 sin(0 {etone} 920meg 0 0 0)
VSN1 sn1 0 sin(0 {etone} 880meg 0 0 180)
VSN2 sn sn1 sin(0 {etone} 920meg 0 0 180)
RSP sp rfip 50
RSN sn rfin 50
CLP outp 0 200f
CLN outn 0 200f

XDUT rfip rfin outp outn ibias en vdd 0 tinsel_front_vba

* the twotone bench's integration and window (trap at a fixed 25 ps, read from 125 to 175 ns)
.options method=trap reltol=1e-4 vntol=1n abstol=1e-13
.control
save v(outp) v(outn)
tran 25p 175n 0 25p
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata window.txt vod
rusage time
.endc
.end
