.subckt nowtel_por por porb vdd vss

* PTAT CELL
* Q1 and Q2 at equal currents set dVbe = Vt ln2 across R0, about 5 nA at typical. The mirror
* devices are short so that their gate node settles in a few hundred nanoseconds at that current.
* Self-heating is off in every HBT: it is below a millikelvin at nanoamperes, and its thermal node
* stalls the solver at zero current.
XM1 b g vdd vdd sg13_lv_pmos w=0.3u l=1u
XM2 g g vdd vdd sg13_lv_pmos w=0.3u l=1u
XQ1 b b vss vss npn13G2 Nx=1 selft=0
XQ2 g b e2 vss npn13G2 Nx=2 selft=0 ; N = 2 keeps the emitter node small and fast
XR0 e2 vss vss rhigh w=0.5u l=1218u ; 3.6 Mohm

* START-UP
* Every ramp from 20 ns to 1 ms pushes charge through Ck, which holds Ms on until the Vbe branch
* (not only the cell) has reached a diode voltage. s also keeps the delay discharged meanwhile.
XCk vdd s cap_cmim w=4u l=4u
XMs1 g s gs vss sg13_lv_nmos w=0.15u l=0.13u ; stacked: 0.3 nA off at fast_hot, 2% of the cell current
XMs2 gs s vss vss sg13_lv_nmos w=0.15u l=0.13u
XQs s d vss vss npn13G2 Nx=1 selft=0

* VBE BRANCH
* t = 0.22 vbe(d), the CTAT part of the threshold. While por is asserted the branch runs five times
* harder so that d settles within the delay; releasing it drops d by Vt ln5, which adds to the
* hysteresis in the right direction.
XM4 d g vdd vdd sg13_lv_pmos w=0.3u l=1u m=3 ; 3 I_P stays above vbe/R1 at slow_cold
XM4b db4 g vdd vdd sg13_lv_pmos w=0.3u l=1u m=12 ; boost while por is asserted
XM4s d porb db4 vdd sg13_lv_pmos w=0.3u l=0.13u
XQ3 d d vss vss npn13G2 Nx=1 selft=0
XR1a d t vss rhigh w=0.5u l=15829u ; 46.8 Mohm
XR1b t vss vss rhigh w=0.5u l=4465u ; 13.2 Mohm
* A dummy rhigh with both ends on t and its body on d makes the capacitive ratio of the tap equal
* to the resistive one at every corner, because it is the same kind of capacitance as the bodies of
* R1a and R1b. A cap_cmim here moved the ratio by 7% between the capacitor corners.
XCa t t d rhigh w=0.5u l=2865u

* VDD DIVIDER
* x = 0.268 vdd, compensated the same way with a dummy on an n-well at vdd. The divider's own time
* constant is about 28 us, so any mismatch of the two ratios shifts the release on ramps near it.
XRt vdd x vss rhigh w=0.5u l=19807u ; 58.6 Mohm
XRb x vss vss rhigh w=0.5u l=7252u ; 21.4 Mohm, 27 nA at fast_hot for the whole divider
XCx x x vdd rhigh w=0.5u l=5067u

* COMPARATOR
* Unit devices, 17 on x and one on t: in weak inversion the pair balances at x = t + n Vt ln17,
* the PTAT part of the threshold, with n about 1.25 and nearly the same at every corner. Four more
* units join the x side while the output says bad, which is the hysteresis.
XMtl ns g vdd vdd sg13_lv_pmos w=0.3u l=1u m=2
XMtb nsb g vdd vdd sg13_lv_pmos w=0.3u l=1u m=14 ; boost while por is asserted, for a quick decision
XMts ns porb nsb vdd sg13_lv_pmos w=0.3u l=0.13u
XMa da x ns ns sg13_lv_pmos w=0.5u l=0.5u m=17 ; wide enough to stay weakly inverted at the boosted tail
XMh dh x ns ns sg13_lv_pmos w=0.5u l=0.5u m=4
XMhs dh enb da vss sg13_lv_nmos w=0.3u l=0.13u
XMb o t ns ns sg13_lv_pmos w=0.5u l=0.5u
XMlb1 da da lb vss sg13_lv_nmos w=0.15u l=2u
XMlb2 lb da vss vss sg13_lv_nmos w=0.15u l=2u
XMla1 o da la vss sg13_lv_nmos w=0.15u l=2u
XMla2 la da vss vss sg13_lv_nmos w=0.15u l=2u
XMcs1 o2 o o2s vss sg13_lv_nmos w=0.15u l=0.5u ; stacked: leaks less than Mcl supplies at every corner
XMcs2 o2s o vss vss sg13_lv_nmos w=0.15u l=0.5u
XMcl o2 g vdd vdd sg13_lv_pmos w=0.3u l=1u
XMclb o2b g vdd vdd sg13_lv_pmos w=0.3u l=1u
XMcls o2 porb o2b vdd sg13_lv_pmos w=0.3u l=0.13u

* DELAY
* en = good and no start-up. The rppd RC sets the duration: rppd moves 10% over the corners where
* rhigh moves 25% and drifts -2300 ppm/K.
XMep1 ep o2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMep2 en s ep vdd sg13_lv_pmos w=0.6u l=0.13u
XMen1 en o2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMen2 en s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMfp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XMfn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMdp dp enb vdd vdd sg13_lv_pmos w=1u l=0.13u
XRd dp vc vss rppd w=0.5u l=670u ; 344 kohm
XCd vc vss cap_cmim w=26.8u l=26.8u ; 1.08 pF, trip at 0.45 vdd after 0.6 RC
* Once por has fallen, vc is pulled to vdd at once. Left to the RC it drew 0.3 uA for another
* microsecond, which the power-down current would count.
XMk1 vk por vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMk2 vc enb vk vdd sg13_lv_pmos w=0.15u l=0.5u
XMdn1 vc enb vdn vss sg13_lv_nmos w=0.15u l=0.13u
XMdn2 vdn enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUTS
* Own gates instead of stdcells: the six stdcells this needs leaked 65 nA at fast_hot.
XMp1p pori vc vdd vdd sg13_lv_pmos w=1u l=0.5u ; trips at 0.43 to 0.46 vdd at every corner
XMp1n pori vc vss vss sg13_lv_nmos w=0.4u l=0.5u
XMp2p porb pori vdd vdd sg13_lv_pmos w=1u l=0.5u
XMp2n1 porb pori p2n vss sg13_lv_nmos w=0.5u l=0.13u
XMp2n2 p2n pori vss vss sg13_lv_nmos w=0.5u l=0.13u
XMp3p por porb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; short so that por follows vdd from 0.5 V at slow_cold
XMp3n por porb vss vss sg13_lv_nmos w=1u l=0.13u

* WIRING
XWg g vss cparasitic c=2f
XWns ns vss cparasitic c=2f
XWo o vss cparasitic c=1f
XWo2 o2 vss cparasitic c=1f
XWda da vss cparasitic c=1f
XWdh dh vss cparasitic c=0.5f
.ends nowtel_por
