NOWTEL active supply current, continuous conversions with the synthesised sequencer
.include spice/nowtel_mdac.sp
.include spice/nowtel.sp
.include spice/nowtel_sequencer.sp
.include benches/hub.sp

.param period={1u/12}
.param vin=0.2

* SUPPLIES: the macro alone on vdd, the hub's buffers on vddh
* The run starts from an operating point in power-down, so the header and its detector start settled.
vdd vdd 0 {vdd}
vddh vddh 0 {vdd}

* HUB: strobes change on falling edges, conversions back to back from 8 clock periods, 0.5 us after
* pd falls, which the wakeup bench shows to be within 1 LSB
vclk clk_in 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
vpd pd_in 0 pwl(0 {vdd} 168n {vdd} 168.1n 0)
vsample sample_in 0 pulse(0 {vdd} {6.5*period+1n} 100p 100p {period-100p} {12*period})
vrst rst_in 0 0
vcal cal_in 0 0
vcpos0 cpos0_in 0 0
vcpos1 cpos1_in 0 0
vcpos2 cpos2_in 0 0
vcpos3 cpos3_in 0 0
vvfix vfix_in 0 0
vforceh forceh_in 0 0
vforcel forcel_in 0 0
vinp vinp 0 {0.55+vin/2}
vinn vinn 0 {0.55-vin/2}

xsources inp inn refp refn vcm vinp vinn 0 nowtel_sources
xhub clk_in sample_in rst_in pd_in cal_in cpos0_in cpos1_in cpos2_in cpos3_in vfix_in forceh_in forcel_in
+ clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel vddh 0 nowtel_hub
* The committed weight table does not act in a conversion, so nowtel_retention is left out.
xdut inp inn refp refn vcm clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ hi lo valid busy vddl wen por vdd 0 nowtel_core

* Under the trapezoidal rule the run at slow_cold stopped with a too small time step on refp at
* 1.503 us (design notes). The figures are an average current and a code, so the damped
* second-order rule serves at every corner.
.option method=gear

.control
save i(vdd) v(hi) v(lo) v(valid)
tran 1n 1.7u
* the first conversion, S0 at 8 clock periods, up to the next one's S0
meas tran idd avg i(vdd) from=0.666667u to=1.666667u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
echo "vin_v = 0.2"
echo "note: nowtel_retention is left out, the macro is nowtel_core"
* decisions in the middle of the slot after each
let j = 0
repeat 13
  let at = 8e-6 / 12 + (10 + j + 0.5) * 0.5e-6 / 12
  meas tran h find v(hi) at=$&at
  meas tran l find v(lo) at=$&at
  echo "hi0$&j = $&h"
  echo "lo0$&j = $&l"
  let j = j + 1
end
meas tran v find v(valid) at=1.6875u
echo "valid0 = $&v"
rusage time
.endc
.end
