* lna_enable buffer and one-shot

.subckt lna_enable en_in en enb pre preb vdd vss

* input inverter
XM1 enable_b en_in vss vss sg13_lv_nmos w=1u l=0.13u ; drives 30 um of gate in the en driver and pre-driver
XM2 enable_b en_in vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS for a mid-rail threshold

* pre-driver
XM3 enable enable_b vss vss sg13_lv_nmos w=2u l=0.13u ; fanout of four from the input inverter
XM4 enable enable_b vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice the NMOS

* en driver
XM5 en enable_b vss vss sg13_lv_nmos w=8u l=0.13u ; 0.35 ns fall into 0.6 pF at ss_cold, margin for the footer wiring
XM6 en enable_b vdd vdd sg13_lv_pmos w=16u l=0.13u ; 0.45 ns rise into 0.6 pF at ss_cold

* enb driver
XM7 enb enable vss vss sg13_lv_nmos w=8u l=0.13u ; 0.32 ns fall into 0.6 pF at ss_cold, margin for the pull-down wiring
XM8 enb enable vdd vdd sg13_lv_pmos w=16u l=0.13u ; 0.47 ns rise into 0.6 pF at ss_cold

* delay
XR1 enable delay vss rppd w=0.5u l=30.5u b=7 ; 490 squares, about 130 kohm, sets the pulse with C1
XC1 delay vss cap_cmim w=36.5u l=36.5u ; 2 pF, about 150 ns to mid-rail at tt
XM9 delay enb vss vss sg13_lv_nmos w=4u l=0.13u ; empties C1 within 4 ns at ss_cold, so a short sleep still gives a full pulse
XM10 delay running enable vdd sg13_lv_pmos w=0.5u l=0.13u ; pulls C1 to the rail once the detector trips, to cut the RC tail current

* threshold detector
XM11 running delay vss vss sg13_lv_nmos w=0.5u l=0.5u ; long, so the slow ramp through mid-rail draws little crowbar current
XM12 running delay vdd vdd sg13_lv_pmos w=1u l=0.5u ; twice the NMOS for a mid-rail threshold
XM13 expired running vss vss sg13_lv_nmos w=0.5u l=0.13u ; sharpens the detector edge
XM14 expired running vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
XM15 armed expired vss vss sg13_lv_nmos w=0.5u l=0.13u ; sharpens the detector edge
XM16 armed expired vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS

* pulse gate
XM17 pulse_b armed stack vss sg13_lv_nmos w=2u l=0.13u ; upper in the stack, so the stack node never floats
XM18 stack enable vss vss sg13_lv_nmos w=2u l=0.13u ; lower, so a fall of EN cuts the pulse at once
XM19 pulse_b armed vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches one NMOS pair in series
XM20 pulse_b enable vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches one NMOS pair in series

* pre driver
XM21 pre pulse_b vss vss sg13_lv_nmos w=4u l=0.13u ; 0.4 ns edges into 0.3 pF at ss_cold
XM22 pre pulse_b vdd vdd sg13_lv_pmos w=8u l=0.13u ; 0.4 ns edges into 0.3 pF at ss_cold

* preb driver
XM23 pulse pulse_b vss vss sg13_lv_nmos w=1u l=0.13u ; fanout of four into the preb driver
XM24 pulse pulse_b vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
XM25 preb pulse vss vss sg13_lv_nmos w=4u l=0.13u ; 0.4 ns edges into 0.3 pF at ss_cold
XM26 preb pulse vdd vdd sg13_lv_pmos w=8u l=0.13u ; 0.4 ns edges into 0.3 pF at ss_cold

.ends lna_enable
