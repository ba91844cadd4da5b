* lna_enable pulse and edges

.include circuits/lna_enable.spice

* supplies
* Feed the EN driver apart, so the supply figures hold the block alone.
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}

* EN driver
Vstim stim 0 PWL(0 {vdd} 200n {vdd} 201n 0 1200n 0 1201n {vdd} 1260n {vdd} 1261n 0 2260n 0 2261n {vdd})
XD1 en_in stim 0 0 sg13_lv_nmos w=1u l=0.13u
XD2 en_in stim drive drive sg13_lv_pmos w=2u l=0.13u

* block and loads
XDUT en_in en enb pre preb vdd 0 lna_enable
Cen en 0 0.6p
Cenb enb 0 0.6p
Cpre pre 0 0.3p
Cpreb preb 0 0.3p

.options method=gear reltol=1e-4

.control
save en enb pre preb vdd vdd#branch
tran 0.02n 3260n 0 0.1n

* thresholds
meas tran supply find v(vdd) at=100n
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* pulse widths
meas tran pulse1 trig v(pre) val=$&half rise=1 targ v(pre) val=$&half fall=1
meas tran pulse2 trig v(pre) val=$&half rise=2 targ v(pre) val=$&half fall=2
let pulse1_ns = pulse1*1e9
let pulse2_ns = pulse2*1e9

* edges at the first wake and sleep
meas tran en_rise trig v(en) val=$&low rise=1 targ v(en) val=$&high rise=1
meas tran en_fall trig v(en) val=$&high fall=1 targ v(en) val=$&low fall=1
meas tran enb_rise trig v(enb) val=$&low rise=1 targ v(enb) val=$&high rise=1
meas tran enb_fall trig v(enb) val=$&high fall=1 targ v(enb) val=$&low fall=1
let en_rise_ns = en_rise*1e9
let en_fall_ns = en_fall*1e9
let enb_rise_ns = enb_rise*1e9
let enb_fall_ns = enb_fall*1e9

* supply current, settled on and off
meas tran idd_on avg vdd#branch from=1760n to=2260n
meas tran idd_off avg vdd#branch from=2760n to=3260n
let idd_on_na = -idd_on*1e9
let idd_off_na = -idd_off*1e9

print pulse1_ns pulse2_ns
print en_rise_ns en_fall_ns enb_rise_ns enb_fall_ns
print idd_on_na idd_off_na
.endc
.end
