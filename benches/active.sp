NOWTEL active supply current, continuous conversions with the synthesised sequencer
.include spice/nowtel_mdac.sp
.include spice/nowtel.sp
.include spice/nowtel_sequencer.sp
.include benches/hub.sp

.param period={1u/12}
.param vin=0.2

* SUPPLIES: the macro alone on vdd, the hub's buffers on vddh
* The supplies ramp in 20 ns with pd high, as in convert. An operating point at full supply with the
* level-detecting reset did not converge at slow_cold.
vdd vdd 0 pwl(0 0 20n {vdd})
vddh vddh 0 pwl(0 0 20n {vdd})

* HUB: pd falls after the fifth rising edge, once the power-on reset has ended at every corner, and
* conversions run back to back from 12 clock periods, 0.58 us after the release as in convert. The
* first strobe is over the sixth rising edge after the release, since lrst falls at the third and the
* sequencer ignores the strobe for two more edges.
vclk clk_in 0 pulse(0 {vdd} {period-50p} 100p 100p {period/2-100p} {period})
vpd pd_in 0 pwl(0 0 20n {vdd} 417.6n {vdd} 417.7n 0)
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
vinp vinp 0 {0.55+vin/2}
vinn vinn 0 {0.55-vin/2}

* TIME GRIDS IN THE SUPPLY RAMP AND AT THE PD RELEASE
* While vddl rises, the logic on it passes mid-rail with node charges below the truncation test's
* floor (chgtol), so nothing holds the step back, and a step of 0.66 ns across the phase generator's
* latches stopped the run (design notes, Time step at the logic's power-up). The corners of this
* source, which drives nothing, are breakpoints: they hold the step below 0.2 ns for the 20 ns
* after the release, and for the first 25 ns, where the supplies ramp and the run stopped at 13.6 ns
* at slow_cold once the header held iso with its capacitors (design notes, Stop in active's supply
* ramp).
vgrid grid 0 pwl(0 0
+ 0.2n 0 0.4n 0 0.6n 0 0.8n 0 1.0n 0 1.2n 0 1.4n 0 1.6n 0 1.8n 0 2.0n 0
+ 2.2n 0 2.4n 0 2.6n 0 2.8n 0 3.0n 0 3.2n 0 3.4n 0 3.6n 0 3.8n 0 4.0n 0
+ 4.2n 0 4.4n 0 4.6n 0 4.8n 0 5.0n 0 5.2n 0 5.4n 0 5.6n 0 5.8n 0 6.0n 0
+ 6.2n 0 6.4n 0 6.6n 0 6.8n 0 7.0n 0 7.2n 0 7.4n 0 7.6n 0 7.8n 0 8.0n 0
+ 8.2n 0 8.4n 0 8.6n 0 8.8n 0 9.0n 0 9.2n 0 9.4n 0 9.6n 0 9.8n 0 10.0n 0
+ 10.2n 0 10.4n 0 10.6n 0 10.8n 0 11.0n 0 11.2n 0 11.4n 0 11.6n 0 11.8n 0 12.0n 0
+ 12.2n 0 12.4n 0 12.6n 0 12.8n 0 13.0n 0 13.2n 0 13.4n 0 13.6n 0 13.8n 0 14.0n 0
+ 14.2n 0 14.4n 0 14.6n 0 14.8n 0 15.0n 0 15.2n 0 15.4n 0 15.6n 0 15.8n 0 16.0n 0
+ 16.2n 0 16.4n 0 16.6n 0 16.8n 0 17.0n 0 17.2n 0 17.4n 0 17.6n 0 17.8n 0 18.0n 0
+ 18.2n 0 18.4n 0 18.6n 0 18.8n 0 19.0n 0 19.2n 0 19.4n 0 19.6n 0 19.8n 0 20.0n 0
+ 20.2n 0 20.4n 0 20.6n 0 20.8n 0 21.0n 0 21.2n 0 21.4n 0 21.6n 0 21.8n 0 22.0n 0
+ 22.2n 0 22.4n 0 22.6n 0 22.8n 0 23.0n 0 23.2n 0 23.4n 0 23.6n 0 23.8n 0 24.0n 0
+ 24.2n 0 24.4n 0 24.6n 0 24.8n 0 25.0n 0
+ 417.6n 0 417.8n 0 418.0n 0 418.2n 0 418.4n 0 418.6n 0 418.8n 0 419.0n 0 419.2n 0 419.4n 0
+ 419.6n 0 419.8n 0 420.0n 0 420.2n 0 420.4n 0 420.6n 0 420.8n 0 421.0n 0 421.2n 0 421.4n 0
+ 421.6n 0 421.8n 0 422.0n 0 422.2n 0 422.4n 0 422.6n 0 422.8n 0 423.0n 0 423.2n 0 423.4n 0
+ 423.6n 0 423.8n 0 424.0n 0 424.2n 0 424.4n 0 424.6n 0 424.8n 0 425.0n 0 425.2n 0 425.4n 0
+ 425.6n 0 425.8n 0 426.0n 0 426.2n 0 426.4n 0 426.6n 0 426.8n 0 427.0n 0 427.2n 0 427.4n 0
+ 427.6n 0 427.8n 0 428.0n 0 428.2n 0 428.4n 0 428.6n 0 428.8n 0 429.0n 0 429.2n 0 429.4n 0
+ 429.6n 0 429.8n 0 430.0n 0 430.2n 0 430.4n 0 430.6n 0 430.8n 0 431.0n 0 431.2n 0 431.4n 0
+ 431.6n 0 431.8n 0 432.0n 0 432.2n 0 432.4n 0 432.6n 0 432.8n 0 433.0n 0 433.2n 0 433.4n 0
+ 433.6n 0 433.8n 0 434.0n 0 434.2n 0 434.4n 0 434.6n 0 434.8n 0 435.0n 0 435.2n 0 435.4n 0
+ 435.6n 0 435.8n 0 436.0n 0 436.2n 0 436.4n 0 436.6n 0 436.8n 0 437.0n 0 437.2n 0 437.4n 0
+ 437.6n 0)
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
tran 1n 2.05u
* the first conversion, S0 at 12 clock periods, up to the next one's S0
meas tran idd avg i(vdd) from=1u to=2u
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
echo "vin_v = 0.2"
echo "note: nowtel_retention is left out, the macro is nowtel_core"
* decisions in the middle of the slot after each
let j = 0
repeat 13
  let at = 12e-6 / 12 + (10 + j + 0.5) * 0.5e-6 / 12
  meas tran h find v(hi) at=$&at
  meas tran l find v(lo) at=$&at
  echo "hi0$&j = $&h"
  echo "lo0$&j = $&l"
  let j = j + 1
end
meas tran v find v(valid) at=2.020833u
echo "valid0 = $&v"
rusage time
.endc
.end
