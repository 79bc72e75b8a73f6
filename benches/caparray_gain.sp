NOWTEL caparray closed-loop gain of each pair from its capacitances

* Each pair's gain in amplification is (Cs + Cf)/Cf, with Cs = Csa + Csb, and it is 2 when the
* array matches. Copies of the array hold their summing nodes at vcmi through ammeters, and each
* capacitance is the imaginary part of a summing-node current at 100 kHz, where the switches'
* resistance is negligible. Per pair:
*   cs   Csa and Csb on the references, which carry the signal; Cf on the outputs through fres
*   ref  every bottom plate on vcm, the references carrying the signal
*   all  every bottom plate on vcm, which carries the signal
*   vcm  as cs, with vcm carrying the signal
* cs less ref is Cs, and all less vcm is Cs + Cf; the differences drop the coupling of the
* references and of vcm themselves into the summing nodes, since both are quiet in operation.

.param vcm=0.55 vcmi=0.20 refp=0.80 refn=0.30 freq=100k lfix=1e7 kbs=0.88
.options rshunt=1e12

* SUPPLIES AND LEVELS
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vrefp refp 0 {refp}
vrefn refn 0 {refn}

* AC DRIVES
vrpacs rp_acs 0 dc {refp} ac 1
vrnacs rn_acs 0 dc {refn} ac 1
vrparef rp_aref 0 dc {refp} ac 1
vrnaref rn_aref 0 dc {refn} ac 1
vcmaall cm_aall 0 dc {vcm} ac 1
vcmavcm cm_avcm 0 dc {vcm} ac 1
vrpbcs rp_bcs 0 dc {refp} ac 1
vrnbcs rn_bcs 0 dc {refn} ac 1
vrpbref rp_bref 0 dc {refp} ac 1
vrnbref rn_bref 0 dc {refn} ac 1
vcmball cm_ball 0 dc {vcm} ac 1
vcmbvcm cm_bvcm 0 dc {vcm} ac 1

* SUMMING-NODE AMMETERS
vspacs sp_acs 0 {vcmi}
vsnacs sn_acs 0 {vcmi}
vsparef sp_aref 0 {vcmi}
vsnaref sn_aref 0 {vcmi}
vspaall sp_aall 0 {vcmi}
vsnaall sn_aall 0 {vcmi}
vspavcm sp_avcm 0 {vcmi}
vsnavcm sn_avcm 0 {vcmi}
vspbcs sp_bcs 0 {vcmi}
vsnbcs sn_bcs 0 {vcmi}
vspbref sp_bref 0 {vcmi}
vsnbref sn_bref 0 {vcmi}
vspball sp_ball 0 {vcmi}
vsnball sn_ball 0 {vcmi}
vspbvcm sp_bvcm 0 {vcmi}
vsnbvcm sn_bvcm 0 {vcmi}

* ARRAYS
xacs vcm vcm vcm vcm sp_acs sn_acs vcmi vcm rp_acs rn_acs
+ vss vdd vss vss vss vdd vss vdd
+ vdd vss vss vdd vdd vss vss vdd
+ vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vdd vss nowtel_caparray
xaref vcm vcm vcm vcm sp_aref sn_aref vcmi vcm rp_aref rn_aref
+ vss vdd vss vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd
+ vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vss vdd vdd vss nowtel_caparray
xaall vcm vcm vcm vcm sp_aall sn_aall vcmi cm_aall refp refn
+ vss vdd vss vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd
+ vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vss vdd vdd vss nowtel_caparray
xavcm vcm vcm vcm vcm sp_avcm sn_avcm vcmi cm_avcm refp refn
+ vss vdd vss vss vss vdd vss vdd
+ vdd vss vss vdd vdd vss vss vdd
+ vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vdd vss nowtel_caparray
xbcs vcm vcm vcm vcm sp_bcs sn_bcs vcmi vcm rp_bcs rn_bcs
+ vss vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vss vdd vss vdd
+ vdd vss vss vdd vdd vss vss vdd
+ vdd vss vdd vdd vss nowtel_caparray
xbref vcm vcm vcm vcm sp_bref sn_bref vcmi vcm rp_bref rn_bref
+ vss vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd
+ vss vss vdd vdd vss nowtel_caparray
xball vcm vcm vcm vcm sp_ball sn_ball vcmi cm_ball refp refn
+ vss vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd
+ vss vss vdd vdd vss nowtel_caparray
xbvcm vcm vcm vcm vcm sp_bvcm sn_bvcm vcmi cm_bvcm refp refn
+ vss vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vss vdd vss vdd
+ vdd vss vss vdd vdd vss vss vdd
+ vdd vss vdd vdd vss nowtel_caparray

* BOOTSTRAP FIXTURES
* fres closes the Cf switches of both pairs in the cs and vcm copies. A dc operating point holds
* no charge on their bootstrap capacitors, so each capacitor top is set 0.88 vdd above the switch
* input, as in the loop bench. The names are those of the caparray and bootswitch cells.
lbsacs_ap xacs.xa_res_cfp.top fbsacs_ap {lfix}
vbsacs_ap fbsacs_ap vcm {kbs*vdd}
lbsacs_an xacs.xa_res_cfn.top fbsacs_an {lfix}
vbsacs_an fbsacs_an vcm {kbs*vdd}
lbsacs_bp xacs.xb_res_cfp.top fbsacs_bp {lfix}
vbsacs_bp fbsacs_bp vcm {kbs*vdd}
lbsacs_bn xacs.xb_res_cfn.top fbsacs_bn {lfix}
vbsacs_bn fbsacs_bn vcm {kbs*vdd}
lbsavcm_ap xavcm.xa_res_cfp.top fbsavcm_ap {lfix}
vbsavcm_ap fbsavcm_ap vcm {kbs*vdd}
lbsavcm_an xavcm.xa_res_cfn.top fbsavcm_an {lfix}
vbsavcm_an fbsavcm_an vcm {kbs*vdd}
lbsavcm_bp xavcm.xb_res_cfp.top fbsavcm_bp {lfix}
vbsavcm_bp fbsavcm_bp vcm {kbs*vdd}
lbsavcm_bn xavcm.xb_res_cfn.top fbsavcm_bn {lfix}
vbsavcm_bn fbsavcm_bn vcm {kbs*vdd}
lbsbcs_ap xbcs.xa_res_cfp.top fbsbcs_ap {lfix}
vbsbcs_ap fbsbcs_ap vcm {kbs*vdd}
lbsbcs_an xbcs.xa_res_cfn.top fbsbcs_an {lfix}
vbsbcs_an fbsbcs_an vcm {kbs*vdd}
lbsbcs_bp xbcs.xb_res_cfp.top fbsbcs_bp {lfix}
vbsbcs_bp fbsbcs_bp vcm {kbs*vdd}
lbsbcs_bn xbcs.xb_res_cfn.top fbsbcs_bn {lfix}
vbsbcs_bn fbsbcs_bn vcm {kbs*vdd}
lbsbvcm_ap xbvcm.xa_res_cfp.top fbsbvcm_ap {lfix}
vbsbvcm_ap fbsbvcm_ap vcm {kbs*vdd}
lbsbvcm_an xbvcm.xa_res_cfn.top fbsbvcm_an {lfix}
vbsbvcm_an fbsbvcm_an vcm {kbs*vdd}
lbsbvcm_bp xbvcm.xb_res_cfp.top fbsbvcm_bp {lfix}
vbsbvcm_bp fbsbvcm_bp vcm {kbs*vdd}
lbsbvcm_bn xbvcm.xb_res_cfn.top fbsbvcm_bn {lfix}
vbsbvcm_bn fbsbvcm_bn vcm {kbs*vdd}

.ac lin 1 {freq} {freq}

.control
save all
run
let w = 2*pi*100e3
let cs_ap = (imag(vspacs#branch) - imag(vsparef#branch))
let total_ap = (imag(vspaall#branch) - imag(vspavcm#branch))
let gain_ap = total_ap/(total_ap - cs_ap)
let cs_an = (imag(vsnacs#branch) - imag(vsnaref#branch))
let total_an = (imag(vsnaall#branch) - imag(vsnavcm#branch))
let gain_an = total_an/(total_an - cs_an)
let cs_bp = (imag(vspbcs#branch) - imag(vspbref#branch))
let total_bp = (imag(vspball#branch) - imag(vspbvcm#branch))
let gain_bp = total_bp/(total_bp - cs_bp)
let cs_bn = (imag(vsnbcs#branch) - imag(vsnbref#branch))
let total_bn = (imag(vsnball#branch) - imag(vsnbvcm#branch))
let gain_bn = total_bn/(total_bn - cs_bn)
let cs_ap_ff = abs(cs_ap)/w*1e15
let cf_ap_ff = abs(total_ap - cs_ap)/w*1e15
let worst = max(abs(gain_ap/2 - 1), abs(gain_an/2 - 1))
let worst = max(worst, max(abs(gain_bp/2 - 1), abs(gain_bn/2 - 1)))
let error_pct = 100*worst
echo "gain_ap = $&gain_ap"
echo "gain_an = $&gain_an"
echo "gain_bp = $&gain_bp"
echo "gain_bn = $&gain_bn"
echo "cs_ap_ff = $&cs_ap_ff"
echo "cf_ap_ff = $&cf_ap_ff"
echo "gain_error_pct = $&error_pct"
rusage time
.endc

.end
