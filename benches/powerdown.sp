NOWTEL power-down supply current, clock running, synthesised sequencer
.include spice/nowtel_mdac.sp
.include spice/nowtel.sp
.include spice/nowtel_sequencer.sp
.include benches/hub.sp

.param period={1u/12}

* SUPPLIES: the macro alone on vdd, the hub's buffers on vddh
vdd vdd 0 pwl(0 0 20n {vdd})
vddh vddh 0 pwl(0 0 20n {vdd})

* HUB: pd held high, clock and strobes running
vclk clk_in 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
vpd pd_in 0 pwl(0 0 20n {vdd})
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

xsources inp inn refp refn vcm vinp vinn 0 nowtel_sources
xhub clk_in sample_in rst_in pd_in cal_in cpos0_in cpos1_in cpos2_in cpos3_in vfix_in forceh_in forcel_in
+ clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel vddh 0 nowtel_hub
xdut inp inn refp refn vcm clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ hi lo valid busy vdd 0 nowtel

.control
save i(vdd)
tran 1n 2u
meas tran idd avg i(vdd) from=1u to=2u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
