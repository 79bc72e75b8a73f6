.subckt nowtel_ladder refp refn vthp vthn pd vss

* POWER-DOWN CUT
* The n-well sits on refp because the cell has no vdd. With pd at vdd the gate is above refp and the
* device is off, so the ladder draws nothing.
XM1 top pd refp refp sg13_lv_pmos w=20u l=0.13u ng=4 ; 260 ohm at slow_cold, 0.8% of the ladder

* EIGHT EQUAL SEGMENTS
XR8 top tap7 vss rppd w=1u l=20u ; 5.3 kohm a segment, 12 uA from the reference
XR7 tap7 tap6 vss rppd w=1u l=20u ; as XR8
XR6 tap6 vthp vss rppd w=1u l=20u ; as XR8
XR5 vthp tap4 vss rppd w=1u l=20u ; as XR8
XR4 tap4 vthn vss rppd w=1u l=20u ; as XR8
XR3 vthn tap2 vss rppd w=1u l=20u ; as XR8
XR2 tap2 tap1 vss rppd w=1u l=20u ; as XR8
XR1 tap1 refn vss rppd w=1u l=20u ; as XR8

* TAP DECOUPLING
XC1 vthp vss cap_cmim w=25.8u l=25.8u ; 1 pF and the 10 kohm tap, the 20 mV kickback of a decision is 0.3 mV by the next
XC2 vthn vss cap_cmim w=25.8u l=25.8u ; as XC1

.ends nowtel_ladder
