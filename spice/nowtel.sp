.subckt nowtel inp inn refp refn vcm clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ hi lo valid busy vddl wen por vdd vss

* BIAS AND THRESHOLDS
xbias pd vbn vbnc vbp vbpc vbcm vcmi vdd vss nowtel_bias
xladder refp refn vthp vthn pd vss nowtel_ladder

* LOGIC RAIL
xheader pd clk vddl iso isob lrst wen por vdd vss nowtel_header

* TIMING
xphase clk lrst ph1 ph1e ph2 ph2e latch gclk vddl vss nowtel_phasegen
xseq gclk lrst rst sample cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1 trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2
+ calo vfp fh fl busyl validl vddl vss nowtel_sequencer
xdrv ph1 ph1e ph2 ph2e latch
+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1 trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2
+ calo vfp fh fl hi lo cph1 cph1b cph2 cph2b cmpclk cmpsel
+ a_top a_sum a_in a_res a_vcm a_vcmb a_vcma a_vcmab
+ a_sa_pos a_sa_posb a_sa_neg a_sa_negb a_sb_pos a_sb_posb a_sb_neg a_sb_negb
+ b_top b_sum b_res b_vcm b_vcmb b_vcma b_vcmab
+ b_sa_pos b_sa_posb b_sa_neg b_sa_negb b_sb_pos b_sb_posb b_sb_neg b_sb_negb
+ fres idle idleb
+ iso isob vddl vdd vss nowtel_switch_drivers

* STATUS OUTPUTS
xbusylb busylb busyl vddl vss sg13g2_inv_1
xbusy busy iso busylb vdd vss sg13g2_nor2_1
xvalidlb validlb validl vddl vss sg13g2_inv_1
xvalid valid iso validlb vdd vss sg13g2_nor2_1

* CONVERTER CORE
xmdac inp inn outp outn refp refn vcm vcmi vbn vbnc vbp vbpc vbcm pd cph1 cph1b cph2 cph2b
+ a_top a_sum a_in a_res a_vcm a_vcmb a_vcma a_vcmab
+ a_sa_pos a_sa_posb a_sa_neg a_sa_negb a_sb_pos a_sb_posb a_sb_neg a_sb_negb
+ b_top b_sum b_res b_vcm b_vcmb b_vcma b_vcmab
+ b_sa_pos b_sa_posb b_sa_neg b_sa_negb b_sb_pos b_sb_posb b_sb_neg b_sb_negb
+ fres idle idleb
+ vdd vss nowtel_mdac
xhigh inp inn outp outn vthp vthn cmpsel cmpclk hi vbn vdd vss nowtel_comparator
xlow inp inn outp outn vthn vthp cmpsel cmpclk lo vbn vdd vss nowtel_comparator

* WIRE LOADS
xwinp inp vss cparasitic c=30f       ; input pins to pair A and both comparators
xwinn inn vss cparasitic c=30f
xwoutp outp vss cparasitic c=15f     ; residue to the comparators
xwoutn outn vss cparasitic c=15f
xwvcmi vcmi vss cparasitic c=40f     ; vcmi across the array
xwrefp refp vss cparasitic c=40f     ; references to the array and the ladder
xwrefn refn vss cparasitic c=40f
xwvcm vcm vss cparasitic c=30f
xwclk cmpclk vss cparasitic c=15f    ; strobe to both comparators
xwgclk gclk vss cparasitic c=20f     ; sequencer clock
.ends nowtel
