.subckt nowtel_comparator inp inn resp resn thp thn sel clk outh vbn vdd vss

* INPUT MUX
X1 selb sel vdd vss sg13g2_inv_1 ; eight mux gates, about 15 fF, and a whole slot to settle
XM15 sp sel inp vss sg13_lv_nmos w=1u l=0.3u ; l=0.3u has 0.1 V less threshold than l=0.13u at slow_cold
XM16 sp selb inp vdd sg13_lv_pmos w=2u l=0.3u ; twice the NMOS width for a flat on-resistance at mid-rail
XM17 sp selb resp vss sg13_lv_nmos w=1u l=0.3u ; as XM15
XM18 sp sel resp vdd sg13_lv_pmos w=2u l=0.3u ; as XM16
XM19 sn sel inn vss sg13_lv_nmos w=1u l=0.3u ; as XM15
XM20 sn selb inn vdd sg13_lv_pmos w=2u l=0.3u ; as XM16
XM21 sn selb resn vss sg13_lv_nmos w=1u l=0.3u ; as XM15
XM22 sn sel resn vdd sg13_lv_pmos w=2u l=0.3u ; as XM16

* REFERENCE MUX
* The taps pass through a copy of the input mux with both inputs on the tap. At the trip point the
* signal and reference gates then sit at the same voltage behind the same impedance, so the kickback
* of the evaluation edge moves all four gates alike and leaves the trip point in place.
XM23 rp sel thp vss sg13_lv_nmos w=1u l=0.3u ; copy of XM15
XM24 rp selb thp vdd sg13_lv_pmos w=2u l=0.3u ; copy of XM16
XM25 rp selb thp vss sg13_lv_nmos w=1u l=0.3u ; copy of XM17
XM26 rp sel thp vdd sg13_lv_pmos w=2u l=0.3u ; copy of XM18
XM27 rn sel thn vss sg13_lv_nmos w=1u l=0.3u ; copy of XM19
XM28 rn selb thn vdd sg13_lv_pmos w=2u l=0.3u ; copy of XM20
XM29 rn selb thn vss sg13_lv_nmos w=1u l=0.3u ; copy of XM21
XM30 rn sel thn vdd sg13_lv_pmos w=2u l=0.3u ; copy of XM22

* GATE CAPACITORS
XC1 sp vss cap_cmim w=5.77u l=5.77u ; 50 fF absorbs the kickback charge at the gate
XC2 sn vss cap_cmim w=5.77u l=5.77u ; as XC1
XC3 rp vss cap_cmim w=5.77u l=5.77u ; as XC1
XC4 rn vss cap_cmim w=5.77u l=5.77u ; as XC1

* SIGNAL AND REFERENCE PAIRS
XM1 xp sp tail vss sg13_lv_nmos w=8u l=0.4u ng=4 ; l=0.4u conducts at 0.55 V at slow_cold, 3.2 um2 for 2.2 mV sigma
XM2 xn sn tail vss sg13_lv_nmos w=8u l=0.4u ng=4 ; as XM1
XM3 xn rp tail vss sg13_lv_nmos w=8u l=0.4u ng=4 ; as XM1
XM4 xp rn tail vss sg13_lv_nmos w=8u l=0.4u ng=4 ; as XM1

* LATCH
XM5 op on xp vss sg13_lv_nmos w=2u l=0.2u ; l=0.2u regenerates faster than l=0.13u at slow_cold
XM6 on op xn vss sg13_lv_nmos w=2u l=0.2u ; as XM5
XM7 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ; small, the NMOS pair does most of the regeneration
XM8 on op vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XM7

* RESET
XM9 op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; resets the node in well under 1 ns
XM10 on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as XM9
XM11 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as XM9
XM12 xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; as XM9

* TAIL
XM13 tail clk foot vss sg13_lv_nmos w=8u l=0.13u ng=4 ; switch, well below the pair's resistance
XM14 foot vbn vss vss sg13_lv_nmos w=80u l=1u ng=8 ; 400 uA limit at typical, in triode at slow_cold

* OUTPUT LATCH
* Inverters isolate the StrongARM outputs from the SR latch. A NAND latch straight on op/on loads
* them by its held state, which gave 2 to 10 mV of hysteresis.
X2 opb op vdd vss sg13g2_inv_1 ; least load on op
X3 onb on vdd vss sg13g2_inv_1 ; as X2
X4 outh onb outhb vdd vss sg13g2_nor2_2 ; drives outh into the switch drivers
X5 outhb opb outh vdd vss sg13g2_nor2_2 ; same as X4, so that op and on see equal loads

.ends nowtel_comparator
