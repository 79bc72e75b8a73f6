.include spice/nowtel_bootswitch.sp

.subckt nowtel_caparray inp inn outp outn sump sumn vcmi vcm refp refn
+ a_top a_sum a_in a_res a_vcm a_vcmb a_vcma a_vcmab
+ a_sa_pos a_sa_posb a_sa_neg a_sa_negb a_sb_pos a_sb_posb a_sb_neg a_sb_negb
+ b_top b_sum b_res b_vcm b_vcmb b_vcma b_vcmab
+ b_sa_pos b_sa_posb b_sa_neg b_sa_negb b_sb_pos b_sb_posb b_sb_neg b_sb_negb
+ fres idle idleb vdd vss

* CONTROLS
* A control closes its switches when high. The same name ending in b is the PMOS gate of the same
* connection and closes it when low.
*   x_top     top plates of pair x to vcmi
*   x_sum     top plates of pair x to sump and sumn
*   a_in      bottom plates of pair A to inp and inn
*   x_res     Csa and Csb bottom plates of pair x to outp and outn
*   x_vcm     Csb and Cf bottom plates of pair x to vcm
*   x_vcma    Csa bottom plates of pair x to vcm
*   x_sa_pos  Csa to refp on the p side and to refn on the n side (posb drives the p side, pos the n side)
*   x_sa_neg  Csa to refn on the p side and to refp on the n side (neg drives the p side, negb the n side)
*   x_sb_pos  as x_sa_pos, for Csb
*   x_sb_neg  as x_sa_neg, for Csb
*   fres      Cf bottom plates of both pairs to outp and outn
*   idle      sump and sumn to vcmi, outp shorted to outn

* PAIR A CAPACITORS
XCa_csap1 top_ap csa_ap cap_cmim w=9.13u l=9.13u ; 125 fF unit, 2 units a Cs half and 4 for Cf, for a common-centroid array
XCa_csap2 top_ap csa_ap cap_cmim w=9.13u l=9.13u ; unit
XCa_csbp1 top_ap csb_ap cap_cmim w=9.13u l=9.13u ; unit
XCa_csbp2 top_ap csb_ap cap_cmim w=9.13u l=9.13u ; unit
XCa_cfp1 top_ap cf_ap cap_cmim w=9.13u l=9.13u ; unit
XCa_cfp2 top_ap cf_ap cap_cmim w=9.13u l=9.13u ; unit
XCa_cfp3 top_ap cf_ap cap_cmim w=9.13u l=9.13u ; unit
XCa_cfp4 top_ap cf_ap cap_cmim w=9.13u l=9.13u ; unit
XCa_csan1 top_an csa_an cap_cmim w=9.13u l=9.13u ; unit
XCa_csan2 top_an csa_an cap_cmim w=9.13u l=9.13u ; unit
XCa_csbn1 top_an csb_an cap_cmim w=9.13u l=9.13u ; unit
XCa_csbn2 top_an csb_an cap_cmim w=9.13u l=9.13u ; unit
XCa_cfn1 top_an cf_an cap_cmim w=9.13u l=9.13u ; unit
XCa_cfn2 top_an cf_an cap_cmim w=9.13u l=9.13u ; unit
XCa_cfn3 top_an cf_an cap_cmim w=9.13u l=9.13u ; unit
XCa_cfn4 top_an cf_an cap_cmim w=9.13u l=9.13u ; unit

* PAIR A TOP PLATES
XMa_topp top_ap a_top vcmi vss sg13_lv_nmos w=5u l=0.13u ; 270 ohm at 0.2 V and slow_cold, 0.3 ns on 1 pF
XMa_topn top_an a_top vcmi vss sg13_lv_nmos w=5u l=0.13u ; same as the p side, so the injection cancels
XMa_sump top_ap a_sum sump vss sg13_lv_nmos w=10u l=0.13u ; 125 ohm at slow_cold, a pole near 1.3 GHz in the feedback loop
XMa_sumn top_an a_sum sumn vss sg13_lv_nmos w=10u l=0.13u ; as the p side

* PAIR A INPUT
Xa_in_csap inp csa_ap a_in vdd vss nowtel_bootswitch
Xa_in_csbp inp csb_ap a_in vdd vss nowtel_bootswitch
Xa_in_cfp inp cf_ap a_in vdd vss nowtel_bootswitch
Xa_in_csan inn csa_an a_in vdd vss nowtel_bootswitch
Xa_in_csbn inn csb_an a_in vdd vss nowtel_bootswitch
Xa_in_cfn inn cf_an a_in vdd vss nowtel_bootswitch

* PAIR A RESIDUE
Xa_res_csap outp csa_ap a_res vdd vss nowtel_bootswitch
Xa_res_csbp outp csb_ap a_res vdd vss nowtel_bootswitch
Xa_res_cfp outp cf_ap fres vdd vss nowtel_bootswitch
Xa_res_csan outn csa_an a_res vdd vss nowtel_bootswitch
Xa_res_csbn outn csb_an a_res vdd vss nowtel_bootswitch
Xa_res_cfn outn cf_an fres vdd vss nowtel_bootswitch

* PAIR A REFERENCES
XMa_sa_upp csa_ap a_sa_posb refp vdd sg13_lv_pmos w=10u l=0.13u ; 650 ohm at 0.8 V and slow_cold, 0.16 ns on 0.25 pF
XMa_sa_dnp csa_ap a_sa_neg refn vss sg13_lv_nmos w=5u l=0.13u ; 460 ohm at 0.3 V and slow_cold, 0.12 ns on 0.25 pF
XMa_sa_upn csa_an a_sa_negb refp vdd sg13_lv_pmos w=10u l=0.13u ; as the p side
XMa_sa_dnn csa_an a_sa_pos refn vss sg13_lv_nmos w=5u l=0.13u ; as the p side
XMa_sb_upp csb_ap a_sb_posb refp vdd sg13_lv_pmos w=10u l=0.13u ; as Csa
XMa_sb_dnp csb_ap a_sb_neg refn vss sg13_lv_nmos w=5u l=0.13u ; as Csa
XMa_sb_upn csb_an a_sb_negb refp vdd sg13_lv_pmos w=10u l=0.13u ; as the p side
XMa_sb_dnn csb_an a_sb_pos refn vss sg13_lv_nmos w=5u l=0.13u ; as the p side

* PAIR A COMMON MODE
XMa_csap_cmn csa_ap a_vcma vcm vss sg13_lv_nmos w=2u l=0.13u ; TG of 28 kohm at 0.55 V and slow_cold, ample for 417 ns of reset or Vfix
XMa_csap_cmp csa_ap a_vcmab vcm vdd sg13_lv_pmos w=4u l=0.13u ; twice the NMOS width for its lower mobility
XMa_csbp_cmn csb_ap a_vcm vcm vss sg13_lv_nmos w=2u l=0.13u ; as the first gate
XMa_csbp_cmp csb_ap a_vcmb vcm vdd sg13_lv_pmos w=4u l=0.13u ; as the first gate
XMa_cfp_cmn cf_ap a_vcm vcm vss sg13_lv_nmos w=2u l=0.13u ; as the first gate
XMa_cfp_cmp cf_ap a_vcmb vcm vdd sg13_lv_pmos w=4u l=0.13u ; as the first gate
XMa_csan_cmn csa_an a_vcma vcm vss sg13_lv_nmos w=2u l=0.13u ; as the first gate
XMa_csan_cmp csa_an a_vcmab vcm vdd sg13_lv_pmos w=4u l=0.13u ; as the first gate
XMa_csbn_cmn csb_an a_vcm vcm vss sg13_lv_nmos w=2u l=0.13u ; as the first gate
XMa_csbn_cmp csb_an a_vcmb vcm vdd sg13_lv_pmos w=4u l=0.13u ; as the first gate
XMa_cfn_cmn cf_an a_vcm vcm vss sg13_lv_nmos w=2u l=0.13u ; as the first gate
XMa_cfn_cmp cf_an a_vcmb vcm vdd sg13_lv_pmos w=4u l=0.13u ; as the first gate

* PAIR B CAPACITORS
XCb_csap1 top_bp csa_bp cap_cmim w=9.13u l=9.13u ; as pair A
XCb_csap2 top_bp csa_bp cap_cmim w=9.13u l=9.13u ; as pair A
XCb_csbp1 top_bp csb_bp cap_cmim w=9.13u l=9.13u ; as pair A
XCb_csbp2 top_bp csb_bp cap_cmim w=9.13u l=9.13u ; as pair A
XCb_cfp1 top_bp cf_bp cap_cmim w=9.13u l=9.13u ; as pair A
XCb_cfp2 top_bp cf_bp cap_cmim w=9.13u l=9.13u ; as pair A
XCb_cfp3 top_bp cf_bp cap_cmim w=9.13u l=9.13u ; as pair A
XCb_cfp4 top_bp cf_bp cap_cmim w=9.13u l=9.13u ; as pair A
XCb_csan1 top_bn csa_bn cap_cmim w=9.13u l=9.13u ; as pair A
XCb_csan2 top_bn csa_bn cap_cmim w=9.13u l=9.13u ; as pair A
XCb_csbn1 top_bn csb_bn cap_cmim w=9.13u l=9.13u ; as pair A
XCb_csbn2 top_bn csb_bn cap_cmim w=9.13u l=9.13u ; as pair A
XCb_cfn1 top_bn cf_bn cap_cmim w=9.13u l=9.13u ; as pair A
XCb_cfn2 top_bn cf_bn cap_cmim w=9.13u l=9.13u ; as pair A
XCb_cfn3 top_bn cf_bn cap_cmim w=9.13u l=9.13u ; as pair A
XCb_cfn4 top_bn cf_bn cap_cmim w=9.13u l=9.13u ; as pair A

* PAIR B TOP PLATES
XMb_topp top_bp b_top vcmi vss sg13_lv_nmos w=5u l=0.13u ; as pair A
XMb_topn top_bn b_top vcmi vss sg13_lv_nmos w=5u l=0.13u ; as pair A
XMb_sump top_bp b_sum sump vss sg13_lv_nmos w=10u l=0.13u ; as pair A
XMb_sumn top_bn b_sum sumn vss sg13_lv_nmos w=10u l=0.13u ; as pair A

* PAIR B RESIDUE
Xb_res_csap outp csa_bp b_res vdd vss nowtel_bootswitch
Xb_res_csbp outp csb_bp b_res vdd vss nowtel_bootswitch
Xb_res_cfp outp cf_bp fres vdd vss nowtel_bootswitch
Xb_res_csan outn csa_bn b_res vdd vss nowtel_bootswitch
Xb_res_csbn outn csb_bn b_res vdd vss nowtel_bootswitch
Xb_res_cfn outn cf_bn fres vdd vss nowtel_bootswitch

* PAIR B REFERENCES
XMb_sa_upp csa_bp b_sa_posb refp vdd sg13_lv_pmos w=10u l=0.13u ; as pair A
XMb_sa_dnp csa_bp b_sa_neg refn vss sg13_lv_nmos w=5u l=0.13u ; as pair A
XMb_sa_upn csa_bn b_sa_negb refp vdd sg13_lv_pmos w=10u l=0.13u ; as pair A
XMb_sa_dnn csa_bn b_sa_pos refn vss sg13_lv_nmos w=5u l=0.13u ; as pair A
XMb_sb_upp csb_bp b_sb_posb refp vdd sg13_lv_pmos w=10u l=0.13u ; as pair A
XMb_sb_dnp csb_bp b_sb_neg refn vss sg13_lv_nmos w=5u l=0.13u ; as pair A
XMb_sb_upn csb_bn b_sb_negb refp vdd sg13_lv_pmos w=10u l=0.13u ; as pair A
XMb_sb_dnn csb_bn b_sb_pos refn vss sg13_lv_nmos w=5u l=0.13u ; as pair A

* PAIR B COMMON MODE
XMb_csap_cmn csa_bp b_vcma vcm vss sg13_lv_nmos w=2u l=0.13u ; as pair A
XMb_csap_cmp csa_bp b_vcmab vcm vdd sg13_lv_pmos w=4u l=0.13u ; as pair A
XMb_csbp_cmn csb_bp b_vcm vcm vss sg13_lv_nmos w=2u l=0.13u ; as pair A
XMb_csbp_cmp csb_bp b_vcmb vcm vdd sg13_lv_pmos w=4u l=0.13u ; as pair A
XMb_cfp_cmn cf_bp b_vcm vcm vss sg13_lv_nmos w=2u l=0.13u ; as pair A
XMb_cfp_cmp cf_bp b_vcmb vcm vdd sg13_lv_pmos w=4u l=0.13u ; as pair A
XMb_csan_cmn csa_bn b_vcma vcm vss sg13_lv_nmos w=2u l=0.13u ; as pair A
XMb_csan_cmp csa_bn b_vcmab vcm vdd sg13_lv_pmos w=4u l=0.13u ; as pair A
XMb_csbn_cmn csb_bn b_vcm vcm vss sg13_lv_nmos w=2u l=0.13u ; as pair A
XMb_csbn_cmp csb_bn b_vcmb vcm vdd sg13_lv_pmos w=4u l=0.13u ; as pair A
XMb_cfn_cmn cf_bn b_vcm vcm vss sg13_lv_nmos w=2u l=0.13u ; as pair A
XMb_cfn_cmp cf_bn b_vcmb vcm vdd sg13_lv_pmos w=4u l=0.13u ; as pair A

* IDLE
XMidle_p sump idle vcmi vss sg13_lv_nmos w=2u l=0.13u ; holds the summing node only while no pair is attached
XMidle_n sumn idle vcmi vss sg13_lv_nmos w=2u l=0.13u ; as XMidle_p
XMshort_n outp idle outn vss sg13_lv_nmos w=2u l=0.13u ; the outputs only need to meet within S0 to S9
XMshort_p outp idleb outn vdd sg13_lv_pmos w=4u l=0.13u ; twice the NMOS width


.ends nowtel_caparray
