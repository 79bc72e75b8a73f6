* The converter without the committed weight table. The conversion decks take this one, because
* the table does not act in a conversion.
.subckt nowtel_core inp inn refp refn vcm clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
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
.ends nowtel_core

* THE MACRO: the converter and the committed weight table
* Supplies come first, as in nowtel_retention, because ngspice can take a port named vdd near the
* end of a long list for the expression {vdd}.
.subckt nowtel vddl vdd vss inp inn refp refn vcm clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix
+ forceh forcel hi lo valid busy commit d11p_0 d11p_1 d11p_2 d11p_3 d11p_4 d11p_5 d11p_6 d11p_7
+ d11p_8 d11p_9 d11p_10 d11p_11 d11m_0 d11m_1 d11m_2 d11m_3 d11m_4 d11m_5 d11m_6 d11m_7 d11m_8
+ d11m_9 d11m_10 d11m_11 d10p_0 d10p_1 d10p_2 d10p_3 d10p_4 d10p_5 d10p_6 d10p_7 d10p_8 d10p_9
+ d10p_10 d10m_0 d10m_1 d10m_2 d10m_3 d10m_4 d10m_5 d10m_6 d10m_7 d10m_8 d10m_9 d10m_10 d9p_0 d9p_1
+ d9p_2 d9p_3 d9p_4 d9p_5 d9p_6 d9p_7 d9p_8 d9p_9 d9m_0 d9m_1 d9m_2 d9m_3 d9m_4 d9m_5 d9m_6 d9m_7
+ d9m_8 d9m_9 d8p_0 d8p_1 d8p_2 d8p_3 d8p_4 d8p_5 d8p_6 d8p_7 d8p_8 d8m_0 d8m_1 d8m_2 d8m_3 d8m_4
+ d8m_5 d8m_6 d8m_7 d8m_8 d7p_0 d7p_1 d7p_2 d7p_3 d7p_4 d7p_5 d7p_6 d7p_7 d7m_0 d7m_1 d7m_2 d7m_3
+ d7m_4 d7m_5 d7m_6 d7m_7 d6p_0 d6p_1 d6p_2 d6p_3 d6p_4 d6p_5 d6p_6 d6m_0 d6m_1 d6m_2 d6m_3 d6m_4
+ d6m_5 d6m_6 d5p_0 d5p_1 d5p_2 d5p_3 d5p_4 d5p_5 d5m_0 d5m_1 d5m_2 d5m_3 d5m_4 d5m_5 d4p_0 d4p_1
+ d4p_2 d4p_3 d4p_4 d4m_0 d4m_1 d4m_2 d4m_3 d4m_4 d3p_0 d3p_1 d3p_2 d3p_3 d3m_0 d3m_1 d3m_2 d3m_3
+ d2p_0 d2p_1 d2p_2 d2m_0 d2m_1 d2m_2 d1p_0 d1p_1 d1p_2 d1m_0 d1m_1 d1m_2 d0p_0 d0p_1 d0p_2 d0m_0
+ d0m_1 d0m_2

* CONVERTER
xcore inp inn refp refn vcm clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel
+ hi lo valid busy vddl wen por vdd vss nowtel_core

* COMMITTED WEIGHT TABLE
xretention vddl vdd vss clk commit wen por d11p_0 d11p_1 d11p_2 d11p_3 d11p_4 d11p_5 d11p_6 d11p_7
+ d11p_8 d11p_9 d11p_10 d11p_11 d11m_0 d11m_1 d11m_2 d11m_3 d11m_4 d11m_5 d11m_6 d11m_7 d11m_8
+ d11m_9 d11m_10 d11m_11 d10p_0 d10p_1 d10p_2 d10p_3 d10p_4 d10p_5 d10p_6 d10p_7 d10p_8 d10p_9
+ d10p_10 d10m_0 d10m_1 d10m_2 d10m_3 d10m_4 d10m_5 d10m_6 d10m_7 d10m_8 d10m_9 d10m_10 d9p_0 d9p_1
+ d9p_2 d9p_3 d9p_4 d9p_5 d9p_6 d9p_7 d9p_8 d9p_9 d9m_0 d9m_1 d9m_2 d9m_3 d9m_4 d9m_5 d9m_6 d9m_7
+ d9m_8 d9m_9 d8p_0 d8p_1 d8p_2 d8p_3 d8p_4 d8p_5 d8p_6 d8p_7 d8p_8 d8m_0 d8m_1 d8m_2 d8m_3 d8m_4
+ d8m_5 d8m_6 d8m_7 d8m_8 d7p_0 d7p_1 d7p_2 d7p_3 d7p_4 d7p_5 d7p_6 d7p_7 d7m_0 d7m_1 d7m_2 d7m_3
+ d7m_4 d7m_5 d7m_6 d7m_7 d6p_0 d6p_1 d6p_2 d6p_3 d6p_4 d6p_5 d6p_6 d6m_0 d6m_1 d6m_2 d6m_3 d6m_4
+ d6m_5 d6m_6 d5p_0 d5p_1 d5p_2 d5p_3 d5p_4 d5p_5 d5m_0 d5m_1 d5m_2 d5m_3 d5m_4 d5m_5 d4p_0 d4p_1
+ d4p_2 d4p_3 d4p_4 d4m_0 d4m_1 d4m_2 d4m_3 d4m_4 d3p_0 d3p_1 d3p_2 d3p_3 d3m_0 d3m_1 d3m_2 d3m_3
+ d2p_0 d2p_1 d2p_2 d2m_0 d2m_1 d2m_2 d1p_0 d1p_1 d1p_2 d1m_0 d1m_1 d1m_2 d0p_0 d0p_1 d0p_2 d0m_0
+ d0m_1 d0m_2 q11p_0 q11p_1 q11p_2 q11p_3 q11p_4 q11p_5 q11p_6 q11p_7 q11p_8 q11p_9 q11p_10 q11p_11
+ q11m_0 q11m_1 q11m_2 q11m_3 q11m_4 q11m_5 q11m_6 q11m_7 q11m_8 q11m_9 q11m_10 q11m_11 q10p_0
+ q10p_1 q10p_2 q10p_3 q10p_4 q10p_5 q10p_6 q10p_7 q10p_8 q10p_9 q10p_10 q10m_0 q10m_1 q10m_2 q10m_3
+ q10m_4 q10m_5 q10m_6 q10m_7 q10m_8 q10m_9 q10m_10 q9p_0 q9p_1 q9p_2 q9p_3 q9p_4 q9p_5 q9p_6 q9p_7
+ q9p_8 q9p_9 q9m_0 q9m_1 q9m_2 q9m_3 q9m_4 q9m_5 q9m_6 q9m_7 q9m_8 q9m_9 q8p_0 q8p_1 q8p_2 q8p_3
+ q8p_4 q8p_5 q8p_6 q8p_7 q8p_8 q8m_0 q8m_1 q8m_2 q8m_3 q8m_4 q8m_5 q8m_6 q8m_7 q8m_8 q7p_0 q7p_1
+ q7p_2 q7p_3 q7p_4 q7p_5 q7p_6 q7p_7 q7m_0 q7m_1 q7m_2 q7m_3 q7m_4 q7m_5 q7m_6 q7m_7 q6p_0 q6p_1
+ q6p_2 q6p_3 q6p_4 q6p_5 q6p_6 q6m_0 q6m_1 q6m_2 q6m_3 q6m_4 q6m_5 q6m_6 q5p_0 q5p_1 q5p_2 q5p_3
+ q5p_4 q5p_5 q5m_0 q5m_1 q5m_2 q5m_3 q5m_4 q5m_5 q4p_0 q4p_1 q4p_2 q4p_3 q4p_4 q4m_0 q4m_1 q4m_2
+ q4m_3 q4m_4 q3p_0 q3p_1 q3p_2 q3p_3 q3m_0 q3m_1 q3m_2 q3m_3 q2p_0 q2p_1 q2p_2 q2m_0 q2m_1 q2m_2
+ q1p_0 q1p_1 q1p_2 q1m_0 q1m_1 q1m_2 q0p_0 q0p_1 q0p_2 q0m_0 q0m_1 q0m_2 table_valid
+ nowtel_retention
.ends nowtel
