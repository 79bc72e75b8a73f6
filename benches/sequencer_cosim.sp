* Both input thresholds sit at vdd/2. A band between them gives an unknown level on every edge, and
* Verilog counts 0-x-1 as two rising edges, so the slot counter would skip slots at random.
* The 50 ps bridge delays stand for clock-to-output; the driver gates after the sequencer carry
* their real delays.
.subckt nowtel_sequencer clk pd rst sample cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1 trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2
+ calo vfp fh fl busy valid vdd vss
.model tolog adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model toana dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
ain [forcel forceh vfix cpos3 cpos2 cpos1 cpos0 cal sample rst pd clk]
+ [dforcel dforceh dvfix dcpos3 dcpos2 dcpos1 dcpos0 dcal dsample drst dpd dclk] tolog
alogic [dforcel dforceh dvfix dcpos3 dcpos2 dcpos1 dcpos0 dcal dsample drst dpd dclk]
+ [dvalid dbusy dfl dfh dvfp dcalo dtrka2 dtrkb2 dampa2 dampb2 drsta2 drstb2 didle2 dfrc2
+ dtrka1 dtrkb1 dampa1 dampb1 drsta1 drstb1 didle1 dfrc1] sequencer_rtl
aout [dvalid dbusy dfl dfh dvfp dcalo dtrka2 dtrkb2 dampa2 dampb2 drsta2 drstb2 didle2 dfrc2
+ dtrka1 dtrkb1 dampa1 dampb1 drsta1 drstb1 didle1 dfrc1]
+ [valid busy fl fh vfp calo trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2
+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1] toana
.ends nowtel_sequencer
