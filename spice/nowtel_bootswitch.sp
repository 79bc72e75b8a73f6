.subckt nowtel_bootswitch in out on vdd vss

* CONTROL INVERSE
XM1 off on vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives two small gates
XM2 off on vdd vdd sg13_lv_pmos w=1u l=0.13u ; as XM1, balanced edges

* BOOTSTRAP CAPACITOR
XC1 top bot cap_cmim w=8u l=8u ; 96 fF, about 6x the gate it lifts, so Vgs stays at 0.88 vdd or more

* PRECHARGE WHILE OFF
XM3 bot off vss vss sg13_lv_nmos w=0.5u l=0.13u ; recharges 96 fF in well under a slot
XM4 vdd gate top top sg13_lv_pmos w=1u l=0.13u ; gated by the switch gate, so it opens once the gate rises
XM5 gate vdd mid vss sg13_lv_nmos w=0.5u l=0.13u ; protection, keeps XM6 below vdd while the gate is lifted
XM6 mid off vss vss sg13_lv_nmos w=0.5u l=0.13u ; opens the switch 0.4 ns after the control at slow_cold

* LIFT WHILE ON
* XM7 starts the lift from the control, and XM8 then holds x at the bottom plate. This keeps the
* gate oxide of XM9 within vdd when the input is near the top of its range.
XM7 x on bot vss sg13_lv_nmos w=0.3u l=0.13u ; starts the lift, small load on the control
XM8 x gate bot vss sg13_lv_nmos w=0.3u l=0.13u ; as XM7, gated by the lifted gate
XM9 gate x top top sg13_lv_pmos w=1u l=0.13u ; charges the switch gate from the capacitor
XM10 x on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds XM9 off while the switch is open
XM11 bot gate in vss sg13_lv_nmos w=0.5u l=0.13u ; bottom plate follows the input

* SWITCH
XM12 out gate in vss sg13_lv_nmos w=4u l=0.13u ; 255 to 335 ohm from 0.20 to 0.85 V at slow_cold

.ends nowtel_bootswitch
