.subckt nowtel_mdac inp inn outp outn refp refn vcm vcmi vbn vbnc vbp vbpc vbcm pd cph1 cph1b cph2 cph2b
+ a_top a_sum a_in a_res a_vcm a_vcmb a_vcma a_vcmab
+ a_sa_pos a_sa_posb a_sa_neg a_sa_negb a_sb_pos a_sb_posb a_sb_neg a_sb_negb
+ b_top b_sum b_res b_vcm b_vcmb b_vcma b_vcmab
+ b_sa_pos b_sa_posb b_sa_neg b_sa_negb b_sb_pos b_sb_posb b_sb_neg b_sb_negb
+ fres idle idleb
+ vdd vss

* AMPLIFIER: sump holds the p-side top plates, whose Cf feeds outp
xota sumn sump outp outn cmfb vbn vbnc vbp vbpc pd vdd vss nowtel_ota
xcmfb outp outn cmfb vcm vbcm cph1 cph1b cph2 cph2b vdd vss nowtel_cmfb

* CAPACITOR PAIRS
xcap inp inn outp outn sump sumn vcmi vcm refp refn
+ a_top a_sum a_in a_res a_vcm a_vcmb a_vcma a_vcmab
+ a_sa_pos a_sa_posb a_sa_neg a_sa_negb a_sb_pos a_sb_posb a_sb_neg a_sb_negb
+ b_top b_sum b_res b_vcm b_vcmb b_vcma b_vcmab
+ b_sa_pos b_sa_posb b_sa_neg b_sa_negb b_sb_pos b_sb_posb b_sb_neg b_sb_negb
+ fres idle idleb
+ vdd vss nowtel_caparray

* WIRE LOADS
xwsump sump vss cparasitic c=8f       ; top-plate bus of both pairs to the OTA gates
xwsumn sumn vss cparasitic c=8f
xwoutp outp vss cparasitic c=25f      ; residue bus across the array and to the CMFB
xwoutn outn vss cparasitic c=25f
xwcoup outp outn cparasitic c=2f      ; side by side over the array
.ends nowtel_mdac
