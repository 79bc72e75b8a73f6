.subckt nowtel_switch_drivers ph1 ph1e ph2 ph2e latch
+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1
+ trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2
+ cal vfp fh fl hi lo
+ cph1 cph1b cph2 cph2b cmpclk cmpsel
+ a_top a_sum a_in a_res a_vcm a_vcmb a_vcma a_vcmab
+ a_sa_pos a_sa_posb a_sa_neg a_sa_negb a_sb_pos a_sb_posb a_sb_neg a_sb_negb
+ b_top b_sum b_res b_vcm b_vcmb b_vcma b_vcmab
+ b_sa_pos b_sa_posb b_sa_neg b_sa_negb b_sb_pos b_sb_posb b_sb_neg b_sb_negb
+ fres idle idleb vdd vss

* CMFB PHASES AND COMPARATOR CLOCK
Xcph1 cph1 ph1 vdd vss sg13g2_buf_2 ; CMFB switch gates of one refresh set
Xcph1b cph1b ph1 vdd vss sg13g2_inv_2 ; as Xcph1
Xcph2 cph2 ph2 vdd vss sg13g2_buf_2 ; as Xcph1
Xcph2b cph2b ph2 vdd vss sg13g2_inv_2 ; as Xcph1
Xcmpclk cmpclk latch vdd vss sg13g2_buf_4 ; clock pairs of both StrongARM comparators
Xcmpsel cmpsel trka1 trkb1 trka2 trkb2 vdd vss sg13g2_or4_1 ; two mux selects, static within a slot

* STATIC SETTINGS
Xcalb calb cal vdd vss sg13g2_inv_1 ; four gate inputs
Xvfpb vfpb vfp vdd vss sg13g2_inv_1 ; two gate inputs

* DECISIONS
* hk and lk are the decisions that a phk amplification applies, forced by fh and fl while frck is set.
Xh1 h1 hi fh frc1 vdd vss sg13g2_mux2_1 ; two gate inputs
Xh2 h2 hi fh frc2 vdd vss sg13g2_mux2_1 ; as Xh1
Xl1 l1 lo fl frc1 vdd vss sg13g2_mux2_1 ; as Xh1
Xl2 l2 lo fl frc2 vdd vss sg13g2_mux2_1 ; as Xh1

* PAIR A PHASES
Xampa1 ampa1p ampa1 ph1 vdd vss sg13g2_and2_1 ; three gate inputs
Xampa2 ampa2p ampa2 ph2 vdd vss sg13g2_and2_1 ; as Xampa1
Xampan ampan ampa1p ampa2p vdd vss sg13g2_nor2_1 ; two inverters
Xtrkan trkan trka1 ph1 trka2 ph2 vdd vss sg13g2_a22oi_1 ; four gate inputs
Xrstan rstan rsta1 ph1 rsta2 ph2 vdd vss sg13g2_a22oi_1 ; two PMOS 4u gates and two gate inputs

* PAIR A TOP PLATES
* Both open on the early phase, ahead of the bottom plates.
Xtopa1 topa1 trka1 rsta1 ampb1 vdd vss sg13g2_or3_1 ; one gate input
Xtopa2 topa2 trka2 rsta2 ampb2 vdd vss sg13g2_or3_1 ; as Xtopa1
Xtopan topan topa1 ph1e topa2 ph2e vdd vss sg13g2_a22oi_1 ; one inverter
Xa_top a_top topan vdd vss sg13g2_inv_2 ; two NMOS 5u gates, 30 fF
Xa_sum a_sum ampan vdd vss sg13g2_inv_2 ; two NMOS 10u gates, 55 fF, and two gate inputs

* PAIR A BOTTOM PLATES
Xa_in a_in trkan cal vdd vss sg13g2_nor2_2 ; six bootstrapped switches, 36 fF
Xb_res b_res ampan vdd vss sg13g2_inv_2 ; four bootstrapped switches of pair B, 24 fF
Xvfixa_pos vfixa_pos trkan calb vfpb vdd vss sg13g2_nor3_1 ; one gate input
Xvfixa_neg vfixa_neg trkan calb vfp vdd vss sg13g2_nor3_1 ; as Xvfixa_pos
Xa_vcm a_vcm trkan calb rstan vdd vss sg13g2_o21ai_1 ; four NMOS 2u gates and an inverter
Xa_vcmb a_vcmb a_vcm vdd vss sg13g2_inv_2 ; four PMOS 4u gates, 40 fF
Xa_vcma a_vcma rstan vdd vss sg13g2_inv_1 ; two NMOS 2u gates
Xa_vcmab a_vcmab rstan vdd vss sg13g2_buf_1 ; two PMOS 4u gates

* PAIR A REFERENCES
* The decision enters the last gate but one, which keeps it within 1 ns of the DAC switches.
Xa_sa_posb a_sa_posb ampa1p l1 ampa2p l2 vfixa_pos vdd vss sg13g2_a221oi_1 ; PMOS 10u gate and two inputs
Xa_sa_pos a_sa_pos a_sa_posb vdd vss sg13g2_inv_1 ; NMOS 5u gate, 15 fF
Xa_sa_negb a_sa_negb a_sum a_sa_posb vfixa_neg vdd vss sg13g2_a21oi_1 ; PMOS 10u gate and an inverter
Xa_sa_neg a_sa_neg a_sa_negb vdd vss sg13g2_inv_1 ; as Xa_sa_pos
Xa_sb_posb a_sb_posb ampa1p h1 ampa2p h2 vdd vss sg13g2_a22oi_1 ; as Xa_sa_posb
Xa_sb_pos a_sb_pos a_sb_posb vdd vss sg13g2_inv_1 ; as Xa_sa_pos
Xa_sb_negb a_sb_negb a_sum a_sb_posb vdd vss sg13g2_nand2_1 ; as Xa_sa_negb
Xa_sb_neg a_sb_neg a_sb_negb vdd vss sg13g2_inv_1 ; as Xa_sa_pos

* PAIR B PHASES
Xampb1 ampb1p ampb1 ph1 vdd vss sg13g2_and2_1 ; as pair A
Xampb2 ampb2p ampb2 ph2 vdd vss sg13g2_and2_1 ; as pair A
Xampbn ampbn ampb1p ampb2p vdd vss sg13g2_nor2_1 ; as pair A
Xtrkbn trkbn trkb1 ph1 trkb2 ph2 vdd vss sg13g2_a22oi_1 ; as pair A
Xrstbn rstbn rstb1 ph1 rstb2 ph2 vdd vss sg13g2_a22oi_1 ; as pair A

* PAIR B TOP PLATES
Xtopb1 topb1 trkb1 rstb1 ampa1 vdd vss sg13g2_or3_1 ; as pair A
Xtopb2 topb2 trkb2 rstb2 ampa2 vdd vss sg13g2_or3_1 ; as pair A
Xtopbn topbn topb1 ph1e topb2 ph2e vdd vss sg13g2_a22oi_1 ; as pair A
Xb_top b_top topbn vdd vss sg13g2_inv_2 ; as pair A
Xb_sum b_sum ampbn vdd vss sg13g2_inv_2 ; as pair A

* PAIR B BOTTOM PLATES
* Pair B has no input switches, it tracks only Vfix.
Xa_res a_res ampbn vdd vss sg13g2_inv_2 ; as Xb_res
Xvfixb_pos vfixb_pos trkbn calb vfpb vdd vss sg13g2_nor3_1 ; as pair A
Xvfixb_neg vfixb_neg trkbn calb vfp vdd vss sg13g2_nor3_1 ; as pair A
Xb_vcm b_vcm trkbn calb rstbn vdd vss sg13g2_o21ai_1 ; as pair A
Xb_vcmb b_vcmb b_vcm vdd vss sg13g2_inv_2 ; as pair A
Xb_vcma b_vcma rstbn vdd vss sg13g2_inv_1 ; as pair A
Xb_vcmab b_vcmab rstbn vdd vss sg13g2_buf_1 ; as pair A

* PAIR B REFERENCES
Xb_sa_posb b_sa_posb ampb1p l1 ampb2p l2 vfixb_pos vdd vss sg13g2_a221oi_1 ; as pair A
Xb_sa_pos b_sa_pos b_sa_posb vdd vss sg13g2_inv_1 ; as pair A
Xb_sa_negb b_sa_negb b_sum b_sa_posb vfixb_neg vdd vss sg13g2_a21oi_1 ; as pair A
Xb_sa_neg b_sa_neg b_sa_negb vdd vss sg13g2_inv_1 ; as pair A
Xb_sb_posb b_sb_posb ampb1p h1 ampb2p h2 vdd vss sg13g2_a22oi_1 ; as pair A
Xb_sb_pos b_sb_pos b_sb_posb vdd vss sg13g2_inv_1 ; as pair A
Xb_sb_negb b_sb_negb b_sum b_sb_posb vdd vss sg13g2_nand2_1 ; as pair A
Xb_sb_neg b_sb_neg b_sb_negb vdd vss sg13g2_inv_1 ; as pair A

* CF ON THE RESIDUE
* fres is set by the first amplification and held while any amplify enable is set, so it stays closed
* through every non-overlap from S10 to S21 and opens on the enables, before the reset phase of S22.
Xanyamp anyamp ampa1 ampb1 ampa2 ampb2 vdd vss sg13g2_or4_1 ; one gate input
Xamping amping ampan ampbn vdd vss sg13g2_nand2_1 ; one gate input
Xfresn fresn fres anyamp amping vdd vss sg13g2_a21oi_1 ; one inverter
Xfres fres fresn vdd vss sg13g2_inv_2 ; four bootstrapped switches and the hold loop

* IDLE
Xidleb idleb idle1 ph1 idle2 ph2 vdd vss sg13g2_a22oi_1 ; PMOS 4u gate and an inverter
Xidle idle idleb vdd vss sg13g2_inv_1 ; three NMOS 2u gates

.ends nowtel_switch_drivers
