* bench fixture: reference current, enable driver and RF port
.subckt bench_ibias ibias vdd
* mirror of an ideal 100 uA, so the pin sees a real PMOS with its compliance
* The diode sits on a copy of VDD, so its gate follows every ripple and step of VDD as the
* SoC's generator would, while its own 100 uA, which only sets the gate, is not drawn from VDD.
EGATE gate_supply 0 vdd 0 1
IREF refg 0 100u
XMREF refg refg gate_supply gate_supply sg13_lv_pmos w=16u l=0.5u ng=4
XMOUT ibias refg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
.ends bench_ibias

.subckt bench_endrive in out vdd
* inverter with the drive of a small standard cell
XMP out in vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMN out in 0 0 sg13_lv_nmos w=1u l=0.13u
.ends bench_endrive
