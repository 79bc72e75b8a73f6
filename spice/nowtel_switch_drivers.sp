.subckt nowtel_switch_drivers ph1 ph1e ph2 ph2e latch
+ trka1 trkb1 ampa1 ampb1 rsta1 rstb1 idle1 frc1
+ trka2 trkb2 ampa2 ampb2 rsta2 rstb2 idle2 frc2
+ cal vfp fh fl hi lo
+ cph1 cph1b cph2 cph2b cmpclk cmpsel
+ a_top a_sum a_in a_res a_vcm a_vcmb a_vcma a_vcmab
+ a_sa_pos a_sa_posb a_sa_neg a_sa_negb a_sb_pos a_sb_posb a_sb_neg a_sb_negb
+ b_top b_sum b_res b_vcm b_vcmb b_vcma b_vcmab
+ b_sa_pos b_sa_posb b_sa_neg b_sa_negb b_sb_pos b_sb_posb b_sb_neg b_sb_negb
+ fres idle idleb iso isob vddl vdd vss

* ISOLATION
* The last gate of every switch control sits on vdd with iso or isob as one input, so iso holds every
* switch open while vddl is down and no vdd net reaches a vddl drain.

* CMFB PHASES AND COMPARATOR CLOCK
Xph1b ph1b ph1 vddl vss sg13g2_inv_1
Xph2b ph2b ph2 vddl vss sg13g2_inv_1
Xcph1 cph1 iso ph1b vdd vss sg13g2_nor2_2 ; CMFB switch gates of one refresh set
Xcph1b cph1b isob ph1 vdd vss sg13g2_nand2_2 ; as Xcph1
Xcph2 cph2 iso ph2b vdd vss sg13g2_nor2_2 ; as Xcph1
Xcph2b cph2b isob ph2 vdd vss sg13g2_nand2_2 ; as Xcph1
Xlatchb latchb latch vddl vss sg13g2_inv_2
Xcmpclk cmpclk iso latchb vdd vss sg13g2_nor2_2 ; clock pairs of both StrongARM comparators
Xcmpselb cmpselb trka1 trkb1 trka2 trkb2 vddl vss sg13g2_nor4_1
Xcmpsel cmpsel iso cmpselb vdd vss sg13g2_nor2_1 ; two mux selects, static within a slot

* STATIC SETTINGS
Xcalb calb cal vddl vss sg13g2_inv_1 ; four gate inputs
Xvfpb vfpb vfp vddl vss sg13g2_inv_1 ; two gate inputs

* DECISIONS
* hi and lo enter the last gate before the DAC buffers, so the path stays well within 1 ns. A forced
* amplification (frck set in its slot) takes fh and fl through the same gates instead.
Xhib hib hi vddl vss sg13g2_inv_1 ; two gate inputs
Xlob lob lo vddl vss sg13g2_inv_1 ; as Xhib
Xfhb fhb fh vddl vss sg13g2_inv_1 ; as Xhib
Xflb flb fl vddl vss sg13g2_inv_1 ; as Xhib
Xph1n ph1n frc1 ph1 vddl vss sg13g2_nor2b_1 ; ph1 of a decided amplification, two gate inputs
Xph1f ph1f ph1 frc1 vddl vss sg13g2_and2_1 ; ph1 of a forced amplification, as Xph1n
Xph2n ph2n frc2 ph2 vddl vss sg13g2_nor2b_1 ; as Xph1n
Xph2f ph2f ph2 frc2 vddl vss sg13g2_and2_1 ; as Xph1n

* PAIR A PHASES
Xnormab normab ampa1 ph1n ampa2 ph2n vddl vss sg13g2_a22oi_1 ; one inverter
Xnorma norma normab vddl vss sg13g2_inv_1 ; four DAC gate inputs
Xforcab forcab ampa1 ph1f ampa2 ph2f vddl vss sg13g2_a22oi_1 ; one inverter
Xforca forca forcab vddl vss sg13g2_inv_1 ; as Xnorma
Xampan ampan normab forcab vddl vss sg13g2_and2_1 ; two inverters and a gate input
Xtrkan trkan trka1 ph1 trka2 ph2 vddl vss sg13g2_a22oi_1 ; four gate inputs
Xrstan rstan rsta1 ph1 rsta2 ph2 vddl vss sg13g2_a22oi_1 ; two gate inputs and a buffer

* PAIR A TOP PLATES
* Both open on the early phase, ahead of the bottom plates.
Xtopa1 topa1 trka1 rsta1 ampb1 vddl vss sg13g2_or3_1 ; one gate input
Xtopa2 topa2 trka2 rsta2 ampb2 vddl vss sg13g2_or3_1 ; as Xtopa1
Xtopan topan topa1 ph1e topa2 ph2e vddl vss sg13g2_a22oi_1 ; one inverter
Xa_top a_top iso topan vdd vss sg13g2_nor2_2 ; two NMOS 5u gates and their route, 40 fF
Xa_sum a_sum iso ampan vdd vss sg13g2_nor2_2 ; two NMOS 10u gates and their route, 65 fF

* PAIR A BOTTOM PLATES
Xa_in a_in iso trkan cal vdd vss sg13g2_nor3_2 ; six bootstrapped switches and their route, 45 fF
Xb_res b_res iso ampan vdd vss sg13g2_nor2_2 ; four bootstrapped switches of pair B and their route, 35 fF
Xvfixa_pos vfixa_pos trkan calb vfpb vddl vss sg13g2_nor3_1 ; one gate input
Xvfixa_neg vfixa_neg trkan calb vfp vddl vss sg13g2_nor3_1 ; as Xvfixa_pos
Xa_vcml a_vcml trkan calb rstan vddl vss sg13g2_o21ai_1 ; two gate inputs
Xa_vcmlb a_vcmlb a_vcml vddl vss sg13g2_inv_1
Xa_vcm a_vcm iso a_vcmlb vdd vss sg13g2_nor2_1 ; four NMOS 2u gates
Xa_vcmb a_vcmb isob a_vcml vdd vss sg13g2_nand2_2 ; four PMOS 4u gates and their route, 50 fF
Xa_vcma a_vcma iso rstan vdd vss sg13g2_nor2_1 ; two NMOS 2u gates
Xrstanb rstanb rstan vddl vss sg13g2_inv_1
Xa_vcmab a_vcmab isob rstanb vdd vss sg13g2_nand2_1 ; two PMOS 4u gates

* PAIR A REFERENCES
* Each DAC function is formed once, lightly loaded, and then drives the isolation gates of its NMOS
* and PMOS switches.
Xa_sa_p a_sa_p norma lo forca fl vfixa_pos vddl vss sg13g2_a221oi_1 ; one isolation gate and an inverter
Xa_sa_pos a_sa_pos iso a_sa_p vdd vss sg13g2_nor2_2 ; NMOS 5u gate and its route, 25 fF
Xa_sa_pb a_sa_pb a_sa_p vddl vss sg13g2_inv_1
Xa_sa_posb a_sa_posb isob a_sa_pb vdd vss sg13g2_nand2_2 ; PMOS 10u gate and its route, 40 fF
Xa_sa_n a_sa_n norma lob forca flb vfixa_neg vddl vss sg13g2_a221oi_1 ; as Xa_sa_p
Xa_sa_neg a_sa_neg iso a_sa_n vdd vss sg13g2_nor2_2 ; as Xa_sa_pos
Xa_sa_nb a_sa_nb a_sa_n vddl vss sg13g2_inv_1
Xa_sa_negb a_sa_negb isob a_sa_nb vdd vss sg13g2_nand2_2 ; as Xa_sa_posb
Xa_sb_p a_sb_p norma hi forca fh vddl vss sg13g2_a22oi_1 ; as Xa_sa_p
Xa_sb_pos a_sb_pos iso a_sb_p vdd vss sg13g2_nor2_2 ; as Xa_sa_pos
Xa_sb_pb a_sb_pb a_sb_p vddl vss sg13g2_inv_1
Xa_sb_posb a_sb_posb isob a_sb_pb vdd vss sg13g2_nand2_2 ; as Xa_sa_posb
Xa_sb_n a_sb_n norma hib forca fhb vddl vss sg13g2_a22oi_1 ; as Xa_sa_p
Xa_sb_neg a_sb_neg iso a_sb_n vdd vss sg13g2_nor2_2 ; as Xa_sa_pos
Xa_sb_nb a_sb_nb a_sb_n vddl vss sg13g2_inv_1
Xa_sb_negb a_sb_negb isob a_sb_nb vdd vss sg13g2_nand2_2 ; as Xa_sa_posb

* PAIR B PHASES
Xnormbb normbb ampb1 ph1n ampb2 ph2n vddl vss sg13g2_a22oi_1 ; as pair A
Xnormb normb normbb vddl vss sg13g2_inv_1 ; as pair A
Xforcbb forcbb ampb1 ph1f ampb2 ph2f vddl vss sg13g2_a22oi_1 ; as pair A
Xforcb forcb forcbb vddl vss sg13g2_inv_1 ; as pair A
Xampbn ampbn normbb forcbb vddl vss sg13g2_and2_1 ; as pair A
Xtrkbn trkbn trkb1 ph1 trkb2 ph2 vddl vss sg13g2_a22oi_1 ; as pair A
Xrstbn rstbn rstb1 ph1 rstb2 ph2 vddl vss sg13g2_a22oi_1 ; as pair A

* PAIR B TOP PLATES
Xtopb1 topb1 trkb1 rstb1 ampa1 vddl vss sg13g2_or3_1 ; as pair A
Xtopb2 topb2 trkb2 rstb2 ampa2 vddl vss sg13g2_or3_1 ; as pair A
Xtopbn topbn topb1 ph1e topb2 ph2e vddl vss sg13g2_a22oi_1 ; as pair A
Xb_top b_top iso topbn vdd vss sg13g2_nor2_2 ; as pair A
Xb_sum b_sum iso ampbn vdd vss sg13g2_nor2_2 ; as pair A

* PAIR B BOTTOM PLATES
* Pair B has no input switches, because it tracks only Vfix.
Xa_res a_res iso ampbn vdd vss sg13g2_nor2_2 ; as Xb_res
Xvfixb_pos vfixb_pos trkbn calb vfpb vddl vss sg13g2_nor3_1 ; as pair A
Xvfixb_neg vfixb_neg trkbn calb vfp vddl vss sg13g2_nor3_1 ; as pair A
Xb_vcml b_vcml trkbn calb rstbn vddl vss sg13g2_o21ai_1 ; as pair A
Xb_vcmlb b_vcmlb b_vcml vddl vss sg13g2_inv_1
Xb_vcm b_vcm iso b_vcmlb vdd vss sg13g2_nor2_1 ; four NMOS 2u gates
Xb_vcmb b_vcmb isob b_vcml vdd vss sg13g2_nand2_2 ; as pair A
Xb_vcma b_vcma iso rstbn vdd vss sg13g2_nor2_1 ; as pair A
Xrstbnb rstbnb rstbn vddl vss sg13g2_inv_1
Xb_vcmab b_vcmab isob rstbnb vdd vss sg13g2_nand2_1 ; as pair A

* PAIR B REFERENCES
Xb_sa_p b_sa_p normb lo forcb fl vfixb_pos vddl vss sg13g2_a221oi_1 ; as pair A
Xb_sa_pos b_sa_pos iso b_sa_p vdd vss sg13g2_nor2_2 ; as pair A
Xb_sa_pb b_sa_pb b_sa_p vddl vss sg13g2_inv_1
Xb_sa_posb b_sa_posb isob b_sa_pb vdd vss sg13g2_nand2_2 ; as pair A
Xb_sa_n b_sa_n normb lob forcb flb vfixb_neg vddl vss sg13g2_a221oi_1 ; as pair A
Xb_sa_neg b_sa_neg iso b_sa_n vdd vss sg13g2_nor2_2 ; as pair A
Xb_sa_nb b_sa_nb b_sa_n vddl vss sg13g2_inv_1
Xb_sa_negb b_sa_negb isob b_sa_nb vdd vss sg13g2_nand2_2 ; as pair A
Xb_sb_p b_sb_p normb hi forcb fh vddl vss sg13g2_a22oi_1 ; as pair A
Xb_sb_pos b_sb_pos iso b_sb_p vdd vss sg13g2_nor2_2 ; as pair A
Xb_sb_pb b_sb_pb b_sb_p vddl vss sg13g2_inv_1
Xb_sb_posb b_sb_posb isob b_sb_pb vdd vss sg13g2_nand2_2 ; as pair A
Xb_sb_n b_sb_n normb hib forcb fhb vddl vss sg13g2_a22oi_1 ; as pair A
Xb_sb_neg b_sb_neg iso b_sb_n vdd vss sg13g2_nor2_2 ; as pair A
Xb_sb_nb b_sb_nb b_sb_n vddl vss sg13g2_inv_1
Xb_sb_negb b_sb_negb isob b_sb_nb vdd vss sg13g2_nand2_2 ; as pair A

* CF ON THE RESIDUE
* fres is set by the first amplification and held while any amplify enable is set, so it stays closed
* through every non-overlap from S10 to S21 and opens on the enables, before the reset phase of S22.
Xanyamp anyamp ampa1 ampb1 ampa2 ampb2 vddl vss sg13g2_or4_1 ; one gate input
Xamping amping ampan ampbn vddl vss sg13g2_nand2_1 ; one gate input
Xfresn fresn fres anyamp amping vddl vss sg13g2_a21oi_1 ; one inverter
Xfres fres iso fresn vdd vss sg13g2_nor2_2 ; four bootstrapped switches and the hold loop

* IDLE
Xidlel idlel idle1 ph1 idle2 ph2 vddl vss sg13g2_a22oi_1 ; two gate inputs
Xidlelb idlelb idlel vddl vss sg13g2_inv_1
Xidleb idleb isob idlelb vdd vss sg13g2_nand2_1 ; PMOS 4u gate
Xidle idle iso idlel vdd vss sg13g2_nor2_1 ; three NMOS 2u gates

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
