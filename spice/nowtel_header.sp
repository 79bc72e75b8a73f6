.subckt nowtel_header pd clk vddl iso isob lrst wen por vdd vss

* POWER SWITCH
XMhead vddl hgate vdd vdd sg13_lv_pmos w=120u l=0.5u ng=24 ; l=0.5u leaks 0.7 nA/um at fast_hot, 84 nA in all
XChead1 vddl vss cap_cmim w=80u l=80u ; 10 pF, carries the logic's edge currents
XChead2 vddl vss cap_cmim w=80u l=80u ; as XChead1
XWvddl vddl vss cparasitic c=200f ; logic rail across the drivers and the sequencer
* The clamp empties the decoupling in about 100 ns. Left to the logic's leakage, vddl would take
* microseconds to fall and would settle where that leakage meets the header's.
XMclamp vddl hgate vss vss sg13_lv_nmos w=1u l=0.13u

* POWER-ON RESET
Xpor por porb vdd vss nowtel_por

* PD REGISTERS
* pd is registered twice on the free-running clock. A commit that the first register still allows then
* ends long before the second one asserts iso and lrst, so the working table never changes under it.
* The registers hold the inverse of pd, so the power-on reset leaves them reading pd asserted.
* Reset the other way, a supply ramp with pd high would start the power-good detector and turn the
* header on in power-down. This way the header stays off, iso and lrst stay asserted and no commit
* can start until the clock has registered pd low.
Xpdb pdb pd vdd vss sg13g2_inv_1
Xpdr pdrn pdr clk pdb porb vdd vss sg13g2_dfrbp_1
Xpdr2 pdr2n pdr2 clk pdrn porb vdd vss sg13g2_dfrbp_1
Xrun run pd pdr2 por vdd vss sg13g2_a21oi_1 ; asserted two edges after pd rises, released as it falls
Xrunb runb run vdd vss sg13g2_inv_1
Xclkc clkc clk run vdd vss sg13g2_and2_1 ; no clock into the detector in power-down
* The comparator decides only once pdr has seen pd low, so its first decision is the one that Xg1
* takes at the second edge after run rises, and tapd has charged for at least half a period.
Xclkn clkn clk runb pdr vdd vss sg13g2_nor3_1

* VDDL LEVEL
* 0.75 vddl against 0.675 vdd trips at 90%. Both dividers have the same resistors and switch. The
* vdd one is cut in power-down, but only once iso is asserted.
Xcut cut run isob vdd vss sg13g2_nor2_1
XMtopl tapl_top vss vddl vddl sg13_lv_pmos w=2u l=0.5u ; matches XMtopd
XRl1 tapl_top tapl vss rhigh w=0.5u l=50u ; 148 kohm
XRl2 tapl vss vss rhigh w=0.5u l=150u ; 443 kohm, 2 uA from vddl in total
XMtopd tapd_top cut vdd vdd sg13_lv_pmos w=2u l=0.5u ; 1.4 nA off at fast_hot
XRd1 tapd_top tapd vss rhigh w=0.5u l=65u ; 192 kohm
XRd2 tapd vss vss rhigh w=0.5u l=135u ; 399 kohm
XCl tapl vss cap_cmim w=8u l=8u ; 100 fF takes the comparator's kickback
XCd tapd vss cap_cmim w=8u l=8u ; as XCl

* CLOCKED COMPARATOR
XM1 xp tapl tail vss sg13_lv_nmos w=2u l=0.5u ; large for a low offset, taps at 0.73 V and above
XM2 xn tapd tail vss sg13_lv_nmos w=2u l=0.5u ; as XM1
XM3 tail clkn vss vss sg13_lv_nmos w=1u l=0.13u
XM4 op on xp vss sg13_lv_nmos w=0.5u l=0.13u
XM5 on op xn vss sg13_lv_nmos w=0.5u l=0.13u
XM6 op on vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM7 on op vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM8 op clkn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM9 on clkn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM10 xp clkn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM11 xn clkn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xgood good op goodb vdd vss sg13g2_nand2_1 ; set when vddl wins
Xgoodb goodb on good run vdd vss sg13g2_nand3_1 ; cleared when vdd wins, and in power-down

* TWO EDGES
Xg1 g1 clkc good run vdd vss sg13g2_dfrbpq_1
Xg2 g2 clkc g1 run vdd vss sg13g2_dfrbpq_1

* OUTPUTS
Xiso iso g2 vdd vss sg13g2_inv_4 ; about 40 isolation gates
Xisob isob g2 vdd vss sg13g2_buf_4 ; as Xiso
* While vdd ramps through 0.5 to 0.7 V in 20 ns, g2 and both drivers sit near half of vdd until
* por reaches a level. Each output gets a capacitor to the rail it must hold, about twice the
* estimated input capacitance of the 40 isolation gates, so that the ramp itself carries iso up and
* isob down.
XCiso vdd iso cap_cmim w=14u l=14u ; 0.3 pF
XCisob isob vss cap_cmim w=14u l=14u ; 0.3 pF
Xlrst lrst g2 vdd vss sg13g2_inv_2 ; reset pins of the sequencer and the clock gate
Xwen wen iso pdr vdd vss sg13g2_nor2_1 ; commit enable, changes only just after clock edges

* HEADER GATE
* pd opens the header only once iso is asserted, and its fall closes it at once.
Xhoff hoff pd pdr2 iso vdd vss sg13g2_and3_1
Xhgate hgate hoff vdd vss sg13g2_buf_4 ; 0.6 pF of header gate

.ends nowtel_header
