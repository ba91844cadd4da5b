* bench fixture: reference current, enable driver and RF port
.subckt bench_ibias ibias vdd
* mirror of an ideal 100 uA, so the pin sees a real PMOS with its compliance
* The diode sits on a supply of its own, because its 100 uA only sets the gate and is no
* part of the macro's supply current.
VGATE gate_supply 0 {vdd}
IREF refg 0 100u
XMREF refg refg gate_supply gate_supply sg13_lv_pmos w=16u l=0.5u ng=4
XMOUT ibias refg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
.ends bench_ibias

.subckt bench_endrive in out vdd
* inverter with the drive of a small standard cell
XMP out in vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMN out in 0 0 sg13_lv_nmos w=1u l=0.13u
.ends bench_endrive
