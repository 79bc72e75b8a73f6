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
* hi and lo enter the last gate before the DAC buffers, so the path stays well within 1 ns. A forced
* amplification (frck set in its slot) takes fh and fl through the same gates instead.
Xhib hib hi vdd vss sg13g2_inv_1 ; two gate inputs
Xlob lob lo vdd vss sg13g2_inv_1 ; as Xhib
Xfhb fhb fh vdd vss sg13g2_inv_1 ; as Xhib
Xflb flb fl vdd vss sg13g2_inv_1 ; as Xhib
Xph1n ph1n frc1 ph1 vdd vss sg13g2_nor2b_1 ; ph1 of a decided amplification, two gate inputs
Xph1f ph1f ph1 frc1 vdd vss sg13g2_and2_1 ; ph1 of a forced amplification, as Xph1n
Xph2n ph2n frc2 ph2 vdd vss sg13g2_nor2b_1 ; as Xph1n
Xph2f ph2f ph2 frc2 vdd vss sg13g2_and2_1 ; as Xph1n

* PAIR A PHASES
Xnormab normab ampa1 ph1n ampa2 ph2n vdd vss sg13g2_a22oi_1 ; one inverter
Xnorma norma normab vdd vss sg13g2_inv_1 ; four DAC gate inputs
Xforcab forcab ampa1 ph1f ampa2 ph2f vdd vss sg13g2_a22oi_1 ; one inverter
Xforca forca forcab vdd vss sg13g2_inv_1 ; as Xnorma
Xampan ampan normab forcab vdd vss sg13g2_and2_1 ; two inverters and a gate input
Xtrkan trkan trka1 ph1 trka2 ph2 vdd vss sg13g2_a22oi_1 ; four gate inputs
Xrstan rstan rsta1 ph1 rsta2 ph2 vdd vss sg13g2_a22oi_1 ; two gate inputs and a buffer

* PAIR A TOP PLATES
* Both open on the early phase, ahead of the bottom plates.
Xtopa1 topa1 trka1 rsta1 ampb1 vdd vss sg13g2_or3_1 ; one gate input
Xtopa2 topa2 trka2 rsta2 ampb2 vdd vss sg13g2_or3_1 ; as Xtopa1
Xtopan topan topa1 ph1e topa2 ph2e vdd vss sg13g2_a22oi_1 ; one inverter
Xa_top a_top topan vdd vss sg13g2_inv_2 ; two NMOS 5u gates and their route, 40 fF
Xa_sum a_sum ampan vdd vss sg13g2_inv_2 ; two NMOS 10u gates and their route, 65 fF

* PAIR A BOTTOM PLATES
Xa_in a_in trkan cal vdd vss sg13g2_nor2_2 ; six bootstrapped switches and their route, 45 fF
Xb_res b_res ampan vdd vss sg13g2_inv_2 ; four bootstrapped switches of pair B and their route, 35 fF
Xvfixa_pos vfixa_pos trkan calb vfpb vdd vss sg13g2_nor3_1 ; one gate input
Xvfixa_neg vfixa_neg trkan calb vfp vdd vss sg13g2_nor3_1 ; as Xvfixa_pos
Xa_vcm a_vcm trkan calb rstan vdd vss sg13g2_o21ai_1 ; four NMOS 2u gates and an inverter
Xa_vcmb a_vcmb a_vcm vdd vss sg13g2_inv_2 ; four PMOS 4u gates and their route, 50 fF
Xa_vcma a_vcma rstan vdd vss sg13g2_inv_1 ; two NMOS 2u gates
Xa_vcmab a_vcmab rstan vdd vss sg13g2_buf_1 ; two PMOS 4u gates

* PAIR A REFERENCES
* Each DAC function is formed once, lightly loaded, and then buffered to its NMOS and PMOS gates.
Xa_sa_p a_sa_p norma lo forca fl vfixa_pos vdd vss sg13g2_a221oi_1 ; two buffers
Xa_sa_pos a_sa_pos a_sa_p vdd vss sg13g2_inv_2 ; NMOS 5u gate and its route, 25 fF
Xa_sa_posb a_sa_posb a_sa_p vdd vss sg13g2_buf_2 ; PMOS 10u gate and its route, 40 fF
Xa_sa_n a_sa_n norma lob forca flb vfixa_neg vdd vss sg13g2_a221oi_1 ; as Xa_sa_p
Xa_sa_neg a_sa_neg a_sa_n vdd vss sg13g2_inv_2 ; as Xa_sa_pos
Xa_sa_negb a_sa_negb a_sa_n vdd vss sg13g2_buf_2 ; as Xa_sa_posb
Xa_sb_p a_sb_p norma hi forca fh vdd vss sg13g2_a22oi_1 ; as Xa_sa_p
Xa_sb_pos a_sb_pos a_sb_p vdd vss sg13g2_inv_2 ; as Xa_sa_pos
Xa_sb_posb a_sb_posb a_sb_p vdd vss sg13g2_buf_2 ; as Xa_sa_posb
Xa_sb_n a_sb_n norma hib forca fhb vdd vss sg13g2_a22oi_1 ; as Xa_sa_p
Xa_sb_neg a_sb_neg a_sb_n vdd vss sg13g2_inv_2 ; as Xa_sa_pos
Xa_sb_negb a_sb_negb a_sb_n vdd vss sg13g2_buf_2 ; as Xa_sa_posb

* PAIR B PHASES
Xnormbb normbb ampb1 ph1n ampb2 ph2n vdd vss sg13g2_a22oi_1 ; as pair A
Xnormb normb normbb vdd vss sg13g2_inv_1 ; as pair A
Xforcbb forcbb ampb1 ph1f ampb2 ph2f vdd vss sg13g2_a22oi_1 ; as pair A
Xforcb forcb forcbb vdd vss sg13g2_inv_1 ; as pair A
Xampbn ampbn normbb forcbb vdd vss sg13g2_and2_1 ; as pair A
Xtrkbn trkbn trkb1 ph1 trkb2 ph2 vdd vss sg13g2_a22oi_1 ; as pair A
Xrstbn rstbn rstb1 ph1 rstb2 ph2 vdd vss sg13g2_a22oi_1 ; as pair A

* PAIR B TOP PLATES
Xtopb1 topb1 trkb1 rstb1 ampa1 vdd vss sg13g2_or3_1 ; as pair A
Xtopb2 topb2 trkb2 rstb2 ampa2 vdd vss sg13g2_or3_1 ; as pair A
Xtopbn topbn topb1 ph1e topb2 ph2e vdd vss sg13g2_a22oi_1 ; as pair A
Xb_top b_top topbn vdd vss sg13g2_inv_2 ; as pair A
Xb_sum b_sum ampbn vdd vss sg13g2_inv_2 ; as pair A

* PAIR B BOTTOM PLATES
* Pair B has no input switches, because it tracks only Vfix.
Xa_res a_res ampbn vdd vss sg13g2_inv_2 ; as Xb_res
Xvfixb_pos vfixb_pos trkbn calb vfpb vdd vss sg13g2_nor3_1 ; as pair A
Xvfixb_neg vfixb_neg trkbn calb vfp vdd vss sg13g2_nor3_1 ; as pair A
Xb_vcm b_vcm trkbn calb rstbn vdd vss sg13g2_o21ai_1 ; as pair A
Xb_vcmb b_vcmb b_vcm vdd vss sg13g2_inv_2 ; as pair A
Xb_vcma b_vcma rstbn vdd vss sg13g2_inv_1 ; as pair A
Xb_vcmab b_vcmab rstbn vdd vss sg13g2_buf_1 ; as pair A

* PAIR B REFERENCES
Xb_sa_p b_sa_p normb lo forcb fl vfixb_pos vdd vss sg13g2_a221oi_1 ; as pair A
Xb_sa_pos b_sa_pos b_sa_p vdd vss sg13g2_inv_2 ; as pair A
Xb_sa_posb b_sa_posb b_sa_p vdd vss sg13g2_buf_2 ; as pair A
Xb_sa_n b_sa_n normb lob forcb flb vfixb_neg vdd vss sg13g2_a221oi_1 ; as pair A
Xb_sa_neg b_sa_neg b_sa_n vdd vss sg13g2_inv_2 ; as pair A
Xb_sa_negb b_sa_negb b_sa_n vdd vss sg13g2_buf_2 ; as pair A
Xb_sb_p b_sb_p normb hi forcb fh vdd vss sg13g2_a22oi_1 ; as pair A
Xb_sb_pos b_sb_pos b_sb_p vdd vss sg13g2_inv_2 ; as pair A
Xb_sb_posb b_sb_posb b_sb_p vdd vss sg13g2_buf_2 ; as pair A
Xb_sb_n b_sb_n normb hib forcb fhb vdd vss sg13g2_a22oi_1 ; as pair A
Xb_sb_neg b_sb_neg b_sb_n vdd vss sg13g2_inv_2 ; as pair A
Xb_sb_negb b_sb_negb b_sb_n vdd vss sg13g2_buf_2 ; as pair A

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

* WIRE LOADS
XW_a_top a_top vss cparasitic c=10f ; about 100 um of route into the array
XW_a_sum a_sum vss cparasitic c=10f ; as XW_a_top
XW_a_in a_in vss cparasitic c=10f ; as XW_a_top
XW_a_res a_res vss cparasitic c=10f ; as XW_a_top
XW_a_vcm a_vcm vss cparasitic c=10f ; as XW_a_top
XW_a_vcmb a_vcmb vss cparasitic c=10f ; as XW_a_top
XW_a_vcma a_vcma vss cparasitic c=10f ; as XW_a_top
XW_a_vcmab a_vcmab vss cparasitic c=10f ; as XW_a_top
XW_a_sa_pos a_sa_pos vss cparasitic c=10f ; as XW_a_top
XW_a_sa_posb a_sa_posb vss cparasitic c=10f ; as XW_a_top
XW_a_sa_neg a_sa_neg vss cparasitic c=10f ; as XW_a_top
XW_a_sa_negb a_sa_negb vss cparasitic c=10f ; as XW_a_top
XW_a_sb_pos a_sb_pos vss cparasitic c=10f ; as XW_a_top
XW_a_sb_posb a_sb_posb vss cparasitic c=10f ; as XW_a_top
XW_a_sb_neg a_sb_neg vss cparasitic c=10f ; as XW_a_top
XW_a_sb_negb a_sb_negb vss cparasitic c=10f ; as XW_a_top
XW_b_top b_top vss cparasitic c=10f ; as XW_a_top
XW_b_sum b_sum vss cparasitic c=10f ; as XW_a_top
XW_b_res b_res vss cparasitic c=10f ; as XW_a_top
XW_b_vcm b_vcm vss cparasitic c=10f ; as XW_a_top
XW_b_vcmb b_vcmb vss cparasitic c=10f ; as XW_a_top
XW_b_vcma b_vcma vss cparasitic c=10f ; as XW_a_top
XW_b_vcmab b_vcmab vss cparasitic c=10f ; as XW_a_top
XW_b_sa_pos b_sa_pos vss cparasitic c=10f ; as XW_a_top
XW_b_sa_posb b_sa_posb vss cparasitic c=10f ; as XW_a_top
XW_b_sa_neg b_sa_neg vss cparasitic c=10f ; as XW_a_top
XW_b_sa_negb b_sa_negb vss cparasitic c=10f ; as XW_a_top
XW_b_sb_pos b_sb_pos vss cparasitic c=10f ; as XW_a_top
XW_b_sb_posb b_sb_posb vss cparasitic c=10f ; as XW_a_top
XW_b_sb_neg b_sb_neg vss cparasitic c=10f ; as XW_a_top
XW_b_sb_negb b_sb_negb vss cparasitic c=10f ; as XW_a_top
XW_fres fres vss cparasitic c=10f ; as XW_a_top
XW_idle idle vss cparasitic c=10f ; as XW_a_top
XW_idleb idleb vss cparasitic c=10f ; as XW_a_top

.ends nowtel_switch_drivers
