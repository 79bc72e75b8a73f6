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

* HUB: strobes change on falling edges, conversions back to back from 9 clock periods, 0.58 us after
* pd falls as in convert's wake-up run. The strobe of the first one is over the sixth rising edge after
* the release, since lrst falls at the third and the sequencer ignores the strobe for two more edges.
vclk clk_in 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
vpd pd_in 0 pwl(0 {vdd} 168n {vdd} 168.1n 0)
vsample sample_in 0 pulse(0 {vdd} {7.5*period+1n} 100p 100p {period-100p} {12*period})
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

* TIME GRID AT THE PD RELEASE
* While vddl rises, the logic on it passes mid-rail with node charges below the truncation test's
* floor (chgtol), so nothing holds the step back, and a step of 0.66 ns across the phase generator's
* latches stopped the run (design notes, Time step at the logic's power-up). The corners of this
* source, which drives nothing, are breakpoints: they hold the step below 0.2 ns for the 20 ns
* after the release.
vgrid grid 0 pwl(0 0
+ 168.0n 0 168.2n 0 168.4n 0 168.6n 0 168.8n 0 169.0n 0 169.2n 0 169.4n 0 169.6n 0 169.8n 0
+ 170.0n 0 170.2n 0 170.4n 0 170.6n 0 170.8n 0 171.0n 0 171.2n 0 171.4n 0 171.6n 0 171.8n 0
+ 172.0n 0 172.2n 0 172.4n 0 172.6n 0 172.8n 0 173.0n 0 173.2n 0 173.4n 0 173.6n 0 173.8n 0
+ 174.0n 0 174.2n 0 174.4n 0 174.6n 0 174.8n 0 175.0n 0 175.2n 0 175.4n 0 175.6n 0 175.8n 0
+ 176.0n 0 176.2n 0 176.4n 0 176.6n 0 176.8n 0 177.0n 0 177.2n 0 177.4n 0 177.6n 0 177.8n 0
+ 178.0n 0 178.2n 0 178.4n 0 178.6n 0 178.8n 0 179.0n 0 179.2n 0 179.4n 0 179.6n 0 179.8n 0
+ 180.0n 0 180.2n 0 180.4n 0 180.6n 0 180.8n 0 181.0n 0 181.2n 0 181.4n 0 181.6n 0 181.8n 0
+ 182.0n 0 182.2n 0 182.4n 0 182.6n 0 182.8n 0 183.0n 0 183.2n 0 183.4n 0 183.6n 0 183.8n 0
+ 184.0n 0 184.2n 0 184.4n 0 184.6n 0 184.8n 0 185.0n 0 185.2n 0 185.4n 0 185.6n 0 185.8n 0
+ 186.0n 0 186.2n 0 186.4n 0 186.6n 0 186.8n 0 187.0n 0 187.2n 0 187.4n 0 187.6n 0 187.8n 0
+ 188.0n 0)
rgrid grid 0 1meg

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
tran 1n 1.8u
* the first conversion, S0 at 9 clock periods, up to the next one's S0
meas tran idd avg i(vdd) from=0.75u to=1.75u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
echo "vin_v = 0.2"
echo "note: nowtel_retention is left out, the macro is nowtel_core"
* decisions in the middle of the slot after each
let j = 0
repeat 13
  let at = 9e-6 / 12 + (10 + j + 0.5) * 0.5e-6 / 12
  meas tran h find v(hi) at=$&at
  meas tran l find v(lo) at=$&at
  echo "hi0$&j = $&h"
  echo "lo0$&j = $&l"
  let j = j + 1
end
meas tran v find v(valid) at=1.770833u
echo "valid0 = $&v"
rusage time
.endc
.end
