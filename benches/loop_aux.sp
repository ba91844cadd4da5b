tinsel-front loop gain of the auxiliary bias loop (lna_bias_aux), Tian's two injections
* A template that benches/loop_aux.py fills in and runs at each corner: the names in double
* angle brackets mark what it supplies (signoff's header and netlist, the broken copy of
* lna_bias_aux made from that netlist, the macro with that copy in place of its XBA, the sweep).
*
* The loop runs w -> follower XMS -> VBA -> replica XM1AR under its cascode XM2AR -> x -> PMOS
* mirror XMPR0/XMPR1 -> y -> NMOS mirror XMNR0/XMNR1 -> back into w, where the current meets the
* tapped reference from XMPA1. It is broken at the gate of the follower, between node w and the
* follower's gate, which lna_bias_aux_loop moves onto a port of its own (loop_gate; w comes out
* as loop_drv). Every path of the loop passes through that one gate, and nothing else hangs on it,
* so one probe sees the whole loop. w is the loop's dominant-pole node: XCW (36.5 um square of
* cap_cmim, about 2 pF) against the drains of XMPA1 and XMNR1, about 100 kohm. The follower's gate
* is a pure capacitive load (Cgs, bootstrapped by VBA, and Cgd, about 0.1 pF), so the break sits
* between a high-impedance driver and a small capacitive load, where the voltage run alone (Tv)
* was within 0.2 dB of the loop gain up to the crossing at tt with the former 1 pF on w. Above
* 100 MHz the gate's capacitance against the capacitor on w hands the injection back to w and Tv
* levels off (at -27 dB with 1 pF), so Tian's pair of injections, which keeps the loading of both
* sides at every frequency, is used all the same. VBA would be a worse place: a
* low-impedance node with many branches (the tail XRS, the 0.5 pF XCBA, the replica gate, Rba
* into the core's auxiliary gates), where one break would have to cut them all.
*
* Probe (tinsel/loopgain.py holds the math): VINJ from w (loop_drv) to the gate (loop_gate), +
* at the gate, and IINJ into w. Run 1: vinj = 1, iinj = 0 (voltage injection); run 2: vinj = 0,
* iinj = 1 (current injection). Both are zero at DC, so the operating point is the unbroken one.
<<HEADER>>
.include <<FIXTURE>>

<<LOOP_CELL>>
<<MACRO>>
.param vinj=1 iinj=0
VDD vdd 0 {vdd}
XREF ibias vdd bench_ibias
VENB enb_in 0 0
XDRV enb_in en vdd bench_endrive
RSP rfip 0 50
RSN rfin 0 50
CLP outp 0 200f
CLN outn 0 200f
XDUT rfip rfin outp outn ibias en vdd 0 loop_drv loop_gate tinsel_front_loop

VINJ loop_gate loop_drv dc 0 ac {vinj}
IINJ 0 loop_drv dc 0 ac {iinj}

.control
* the operating point of the loop, for the log
op
print v(loop_drv) v(loop_gate) v(xdut.xmacro.vba) v(xdut.xmacro.vbm) v(xdut.xmacro.vcas)

* run 1: voltage injection
save v(loop_drv) v(loop_gate) i(vinj)
ac <<SWEEP>>
let vd_re = real(v(loop_drv))
let vd_im = imag(v(loop_drv))
let vg_re = real(v(loop_gate))
let vg_im = imag(v(loop_gate))
let ii_re = real(i(vinj))
let ii_im = imag(i(vinj))
set wr_singlescale
set wr_vecnames
wrdata loop_v.txt vd_re vd_im vg_re vg_im ii_re ii_im

* run 2: current injection
alterparam vinj=0
alterparam iinj=1
reset
save v(loop_drv) v(loop_gate) i(vinj)
ac <<SWEEP>>
let vd_re = real(v(loop_drv))
let vd_im = imag(v(loop_drv))
let vg_re = real(v(loop_gate))
let vg_im = imag(v(loop_gate))
let ii_re = real(i(vinj))
let ii_im = imag(i(vinj))
wrdata loop_i.txt vd_re vd_im vg_re vg_im ii_re ii_im
.endc
.end
