.include spice/nowtel_sequencer_gates.sp

.subckt nowtel_sequencer clk pd rst sample cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1 trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2
+ calo vfp fh fl busy valid vdd vss
xgates clk pd rst sample cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ frc1 idle1 rstb1 rsta1 ampb1 ampa1 trkb1 trka1 frc2 idle2 rstb2 rsta2 ampb2 ampa2 trkb2 trka2
+ calo vfp fh fl busy valid vdd vss nowtel_sequencer_gates
.ends nowtel_sequencer
