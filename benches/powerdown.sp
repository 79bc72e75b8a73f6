NOWTEL power-down supply current, clock running, synthesised sequencer behind the header, weight table holding a pattern
.include spice/nowtel_mdac.sp
.include spice/nowtel.sp
.include spice/nowtel_sequencer.sp
.include benches/hub.sp

.param period={1u/12}

* SUPPLIES: the macro alone on vdd, the hub's buffers on vddh
* The run starts from rest (uic, no operating point) and ramps the supplies with pd high; the first
* two clock edges register pd and the header opens after them. An operating point of this circuit
* with vddl down, every switch open and the table's latches did not converge within an hour
* (design notes), and a ramp needs none. Over the other benches' 20 ns ramp the run stopped near
* 14 ns with a too small time step under every integration that was tried, so the supplies and
* references ramp over 100 ns here. The weight table stays up through a real power-down, so it
* sits on its own source, vddt, at full supply from the start with its pattern set by .ic, and its
* current adds to the macro's.
vdd vdd 0 pwl(0 0 100n {vdd})
vddt vddt 0 {vdd}
vddh vddh 0 pwl(0 0 100n {vdd})

* HUB: pd held high, clock and strobes running
vclk clk_in 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
vpd pd_in 0 {vdd}
vsample sample_in 0 pulse(0 {vdd} {10.5*period+1n} 100p 100p {period-100p} {12*period})
vrst rst_in 0 0
vcal cal_in 0 0
vcpos0 cpos0_in 0 0
vcpos1 cpos1_in 0 0
vcpos2 cpos2_in 0 0
vcpos3 cpos3_in 0 0
vvfix vfix_in 0 0
vforceh forceh_in 0 0
vforcel forcel_in 0 0
vinp vinp 0 0.7
vinn vinn 0 0.4

xsources inp inn refp refn vcm vinp vinn 0 nowtel_sources ramp=100n
xhub clk_in sample_in rst_in pd_in cal_in cpos0_in cpos1_in cpos2_in cpos3_in vfix_in forceh_in forcel_in
+ clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel vddh 0 nowtel_hub
xdut inp inn refp refn vcm clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ hi lo valid busy vddl wen por vdd 0 nowtel

* WEIGHT TABLE: holding a checkerboard, its data lines at the level that vddl gives them in power-down.
* Its write strobe and power-on reset are held low, as they are once pd has been registered; the
* macro's own wen and por would strobe and clear it during this bench's supply ramp, which a real
* power-down never has.
xtable vddl vddt 0 clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q11p_0 q11p_1 q11p_2 q11p_3 q11p_4 q11p_5 q11p_6 q11p_7 q11p_8 q11p_9 q11p_10 q11p_11 q11m_0
+ q11m_1 q11m_2 q11m_3 q11m_4 q11m_5 q11m_6 q11m_7 q11m_8 q11m_9 q11m_10 q11m_11 q10p_0 q10p_1
+ q10p_2 q10p_3 q10p_4 q10p_5 q10p_6 q10p_7 q10p_8 q10p_9 q10p_10 q10m_0 q10m_1 q10m_2 q10m_3 q10m_4
+ q10m_5 q10m_6 q10m_7 q10m_8 q10m_9 q10m_10 q9p_0 q9p_1 q9p_2 q9p_3 q9p_4 q9p_5 q9p_6 q9p_7 q9p_8
+ q9p_9 q9m_0 q9m_1 q9m_2 q9m_3 q9m_4 q9m_5 q9m_6 q9m_7 q9m_8 q9m_9 q8p_0 q8p_1 q8p_2 q8p_3 q8p_4
+ q8p_5 q8p_6 q8p_7 q8p_8 q8m_0 q8m_1 q8m_2 q8m_3 q8m_4 q8m_5 q8m_6 q8m_7 q8m_8 q7p_0 q7p_1 q7p_2
+ q7p_3 q7p_4 q7p_5 q7p_6 q7p_7 q7m_0 q7m_1 q7m_2 q7m_3 q7m_4 q7m_5 q7m_6 q7m_7 q6p_0 q6p_1 q6p_2
+ q6p_3 q6p_4 q6p_5 q6p_6 q6m_0 q6m_1 q6m_2 q6m_3 q6m_4 q6m_5 q6m_6 q5p_0 q5p_1 q5p_2 q5p_3 q5p_4
+ q5p_5 q5m_0 q5m_1 q5m_2 q5m_3 q5m_4 q5m_5 q4p_0 q4p_1 q4p_2 q4p_3 q4p_4 q4m_0 q4m_1 q4m_2 q4m_3
+ q4m_4 q3p_0 q3p_1 q3p_2 q3p_3 q3m_0 q3m_1 q3m_2 q3m_3 q2p_0 q2p_1 q2p_2 q2m_0 q2m_1 q2m_2 q1p_0
+ q1p_1 q1p_2 q1m_0 q1m_1 q1m_2 q0p_0 q0p_1 q0p_2 q0m_0 q0m_1 q0m_2
+ table_valid nowtel_retention
.ic v(q11p_0)=1 v(xtable.xb11p_0.qb)=0 v(q11p_1)=0 v(xtable.xb11p_1.qb)=1
+ v(q11p_2)=1 v(xtable.xb11p_2.qb)=0 v(q11p_3)=0 v(xtable.xb11p_3.qb)=1
+ v(q11p_4)=1 v(xtable.xb11p_4.qb)=0 v(q11p_5)=0 v(xtable.xb11p_5.qb)=1
+ v(q11p_6)=1 v(xtable.xb11p_6.qb)=0 v(q11p_7)=0 v(xtable.xb11p_7.qb)=1
+ v(q11p_8)=1 v(xtable.xb11p_8.qb)=0 v(q11p_9)=0 v(xtable.xb11p_9.qb)=1
+ v(q11p_10)=1 v(xtable.xb11p_10.qb)=0 v(q11p_11)=0 v(xtable.xb11p_11.qb)=1
+ v(q11m_0)=0 v(xtable.xb11m_0.qb)=1 v(q11m_1)=1 v(xtable.xb11m_1.qb)=0
+ v(q11m_2)=0 v(xtable.xb11m_2.qb)=1 v(q11m_3)=1 v(xtable.xb11m_3.qb)=0
+ v(q11m_4)=0 v(xtable.xb11m_4.qb)=1 v(q11m_5)=1 v(xtable.xb11m_5.qb)=0
+ v(q11m_6)=0 v(xtable.xb11m_6.qb)=1 v(q11m_7)=1 v(xtable.xb11m_7.qb)=0
+ v(q11m_8)=0 v(xtable.xb11m_8.qb)=1 v(q11m_9)=1 v(xtable.xb11m_9.qb)=0
+ v(q11m_10)=0 v(xtable.xb11m_10.qb)=1 v(q11m_11)=1 v(xtable.xb11m_11.qb)=0
+ v(q10p_0)=1 v(xtable.xb10p_0.qb)=0 v(q10p_1)=0 v(xtable.xb10p_1.qb)=1
+ v(q10p_2)=1 v(xtable.xb10p_2.qb)=0 v(q10p_3)=0 v(xtable.xb10p_3.qb)=1
+ v(q10p_4)=1 v(xtable.xb10p_4.qb)=0 v(q10p_5)=0 v(xtable.xb10p_5.qb)=1
+ v(q10p_6)=1 v(xtable.xb10p_6.qb)=0 v(q10p_7)=0 v(xtable.xb10p_7.qb)=1
+ v(q10p_8)=1 v(xtable.xb10p_8.qb)=0 v(q10p_9)=0 v(xtable.xb10p_9.qb)=1
+ v(q10p_10)=1 v(xtable.xb10p_10.qb)=0 v(q10m_0)=0 v(xtable.xb10m_0.qb)=1
+ v(q10m_1)=1 v(xtable.xb10m_1.qb)=0 v(q10m_2)=0 v(xtable.xb10m_2.qb)=1
+ v(q10m_3)=1 v(xtable.xb10m_3.qb)=0 v(q10m_4)=0 v(xtable.xb10m_4.qb)=1
+ v(q10m_5)=1 v(xtable.xb10m_5.qb)=0 v(q10m_6)=0 v(xtable.xb10m_6.qb)=1
+ v(q10m_7)=1 v(xtable.xb10m_7.qb)=0 v(q10m_8)=0 v(xtable.xb10m_8.qb)=1
+ v(q10m_9)=1 v(xtable.xb10m_9.qb)=0 v(q10m_10)=0 v(xtable.xb10m_10.qb)=1
+ v(q9p_0)=1 v(xtable.xb9p_0.qb)=0 v(q9p_1)=0 v(xtable.xb9p_1.qb)=1
+ v(q9p_2)=1 v(xtable.xb9p_2.qb)=0 v(q9p_3)=0 v(xtable.xb9p_3.qb)=1
+ v(q9p_4)=1 v(xtable.xb9p_4.qb)=0 v(q9p_5)=0 v(xtable.xb9p_5.qb)=1
+ v(q9p_6)=1 v(xtable.xb9p_6.qb)=0 v(q9p_7)=0 v(xtable.xb9p_7.qb)=1
+ v(q9p_8)=1 v(xtable.xb9p_8.qb)=0 v(q9p_9)=0 v(xtable.xb9p_9.qb)=1
+ v(q9m_0)=0 v(xtable.xb9m_0.qb)=1 v(q9m_1)=1 v(xtable.xb9m_1.qb)=0
+ v(q9m_2)=0 v(xtable.xb9m_2.qb)=1 v(q9m_3)=1 v(xtable.xb9m_3.qb)=0
+ v(q9m_4)=0 v(xtable.xb9m_4.qb)=1 v(q9m_5)=1 v(xtable.xb9m_5.qb)=0
+ v(q9m_6)=0 v(xtable.xb9m_6.qb)=1 v(q9m_7)=1 v(xtable.xb9m_7.qb)=0
+ v(q9m_8)=0 v(xtable.xb9m_8.qb)=1 v(q9m_9)=1 v(xtable.xb9m_9.qb)=0
+ v(q8p_0)=1 v(xtable.xb8p_0.qb)=0 v(q8p_1)=0 v(xtable.xb8p_1.qb)=1
+ v(q8p_2)=1 v(xtable.xb8p_2.qb)=0 v(q8p_3)=0 v(xtable.xb8p_3.qb)=1
+ v(q8p_4)=1 v(xtable.xb8p_4.qb)=0 v(q8p_5)=0 v(xtable.xb8p_5.qb)=1
+ v(q8p_6)=1 v(xtable.xb8p_6.qb)=0 v(q8p_7)=0 v(xtable.xb8p_7.qb)=1
+ v(q8p_8)=1 v(xtable.xb8p_8.qb)=0 v(q8m_0)=0 v(xtable.xb8m_0.qb)=1
+ v(q8m_1)=1 v(xtable.xb8m_1.qb)=0 v(q8m_2)=0 v(xtable.xb8m_2.qb)=1
+ v(q8m_3)=1 v(xtable.xb8m_3.qb)=0 v(q8m_4)=0 v(xtable.xb8m_4.qb)=1
+ v(q8m_5)=1 v(xtable.xb8m_5.qb)=0 v(q8m_6)=0 v(xtable.xb8m_6.qb)=1
+ v(q8m_7)=1 v(xtable.xb8m_7.qb)=0 v(q8m_8)=0 v(xtable.xb8m_8.qb)=1
+ v(q7p_0)=1 v(xtable.xb7p_0.qb)=0 v(q7p_1)=0 v(xtable.xb7p_1.qb)=1
+ v(q7p_2)=1 v(xtable.xb7p_2.qb)=0 v(q7p_3)=0 v(xtable.xb7p_3.qb)=1
+ v(q7p_4)=1 v(xtable.xb7p_4.qb)=0 v(q7p_5)=0 v(xtable.xb7p_5.qb)=1
+ v(q7p_6)=1 v(xtable.xb7p_6.qb)=0 v(q7p_7)=0 v(xtable.xb7p_7.qb)=1
+ v(q7m_0)=0 v(xtable.xb7m_0.qb)=1 v(q7m_1)=1 v(xtable.xb7m_1.qb)=0
+ v(q7m_2)=0 v(xtable.xb7m_2.qb)=1 v(q7m_3)=1 v(xtable.xb7m_3.qb)=0
+ v(q7m_4)=0 v(xtable.xb7m_4.qb)=1 v(q7m_5)=1 v(xtable.xb7m_5.qb)=0
+ v(q7m_6)=0 v(xtable.xb7m_6.qb)=1 v(q7m_7)=1 v(xtable.xb7m_7.qb)=0
+ v(q6p_0)=1 v(xtable.xb6p_0.qb)=0 v(q6p_1)=0 v(xtable.xb6p_1.qb)=1
+ v(q6p_2)=1 v(xtable.xb6p_2.qb)=0 v(q6p_3)=0 v(xtable.xb6p_3.qb)=1
+ v(q6p_4)=1 v(xtable.xb6p_4.qb)=0 v(q6p_5)=0 v(xtable.xb6p_5.qb)=1
+ v(q6p_6)=1 v(xtable.xb6p_6.qb)=0 v(q6m_0)=0 v(xtable.xb6m_0.qb)=1
+ v(q6m_1)=1 v(xtable.xb6m_1.qb)=0 v(q6m_2)=0 v(xtable.xb6m_2.qb)=1
+ v(q6m_3)=1 v(xtable.xb6m_3.qb)=0 v(q6m_4)=0 v(xtable.xb6m_4.qb)=1
+ v(q6m_5)=1 v(xtable.xb6m_5.qb)=0 v(q6m_6)=0 v(xtable.xb6m_6.qb)=1
+ v(q5p_0)=1 v(xtable.xb5p_0.qb)=0 v(q5p_1)=0 v(xtable.xb5p_1.qb)=1
+ v(q5p_2)=1 v(xtable.xb5p_2.qb)=0 v(q5p_3)=0 v(xtable.xb5p_3.qb)=1
+ v(q5p_4)=1 v(xtable.xb5p_4.qb)=0 v(q5p_5)=0 v(xtable.xb5p_5.qb)=1
+ v(q5m_0)=0 v(xtable.xb5m_0.qb)=1 v(q5m_1)=1 v(xtable.xb5m_1.qb)=0
+ v(q5m_2)=0 v(xtable.xb5m_2.qb)=1 v(q5m_3)=1 v(xtable.xb5m_3.qb)=0
+ v(q5m_4)=0 v(xtable.xb5m_4.qb)=1 v(q5m_5)=1 v(xtable.xb5m_5.qb)=0
+ v(q4p_0)=1 v(xtable.xb4p_0.qb)=0 v(q4p_1)=0 v(xtable.xb4p_1.qb)=1
+ v(q4p_2)=1 v(xtable.xb4p_2.qb)=0 v(q4p_3)=0 v(xtable.xb4p_3.qb)=1
+ v(q4p_4)=1 v(xtable.xb4p_4.qb)=0 v(q4m_0)=0 v(xtable.xb4m_0.qb)=1
+ v(q4m_1)=1 v(xtable.xb4m_1.qb)=0 v(q4m_2)=0 v(xtable.xb4m_2.qb)=1
+ v(q4m_3)=1 v(xtable.xb4m_3.qb)=0 v(q4m_4)=0 v(xtable.xb4m_4.qb)=1
+ v(q3p_0)=1 v(xtable.xb3p_0.qb)=0 v(q3p_1)=0 v(xtable.xb3p_1.qb)=1
+ v(q3p_2)=1 v(xtable.xb3p_2.qb)=0 v(q3p_3)=0 v(xtable.xb3p_3.qb)=1
+ v(q3m_0)=0 v(xtable.xb3m_0.qb)=1 v(q3m_1)=1 v(xtable.xb3m_1.qb)=0
+ v(q3m_2)=0 v(xtable.xb3m_2.qb)=1 v(q3m_3)=1 v(xtable.xb3m_3.qb)=0
+ v(q2p_0)=1 v(xtable.xb2p_0.qb)=0 v(q2p_1)=0 v(xtable.xb2p_1.qb)=1
+ v(q2p_2)=1 v(xtable.xb2p_2.qb)=0 v(q2m_0)=0 v(xtable.xb2m_0.qb)=1
+ v(q2m_1)=1 v(xtable.xb2m_1.qb)=0 v(q2m_2)=0 v(xtable.xb2m_2.qb)=1
+ v(q1p_0)=1 v(xtable.xb1p_0.qb)=0 v(q1p_1)=0 v(xtable.xb1p_1.qb)=1
+ v(q1p_2)=1 v(xtable.xb1p_2.qb)=0 v(q1m_0)=0 v(xtable.xb1m_0.qb)=1
+ v(q1m_1)=1 v(xtable.xb1m_1.qb)=0 v(q1m_2)=0 v(xtable.xb1m_2.qb)=1
+ v(q0p_0)=1 v(xtable.xb0p_0.qb)=0 v(q0p_1)=0 v(xtable.xb0p_1.qb)=1
+ v(q0p_2)=1 v(xtable.xb0p_2.qb)=0 v(q0m_0)=0 v(xtable.xb0m_0.qb)=1
+ v(q0m_1)=1 v(xtable.xb0m_1.qb)=0 v(q0m_2)=0 v(xtable.xb0m_2.qb)=1
+ v(table_valid)=1 v(xtable.xvalid.qb)=0

* The figure is an average current, not a settled value, so gear integration serves; the
* trapezoidal rule stopped in the ramp.
.option method=gear

.control
save i(vdd) i(vddt) v(vddl) v(xdut.iso)
tran 1n 1u uic
* two whole clock periods from the tenth on. The current is still falling there, 7% below its
* value four periods in, so the figure errs high.
meas tran idd avg i(vdd) from=833.333n to=1000n
meas tran iddt avg i(vddt) from=833.333n to=1000n
meas tran vddl avg v(vddl) from=833.333n to=1000n
meas tran iso min v(xdut.iso) from=833.333n to=1000n
let idd_ua = -(idd + iddt) * 1e6
let table_ua = -iddt * 1e6
echo "table_ua = $&table_ua"
echo "iso_min_v = $&iso"
echo "idd_ua = $&idd_ua"
echo "vddl_v = $&vddl"
rusage time
.endc
.end
