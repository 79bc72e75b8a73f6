NOWTEL caparray DAC levels of each pair from its capacitances

* The amplifying pair subtracts L Vref from its residue, and the DAC level L of a decision d is d
* when the array matches. On each side, L is the charge that a differential step of the references
* puts on the summing node over the charge that the same step of the outputs puts there. Copies of
* the array hold their summing nodes at vcmi through ammeters, and two AC runs at 100 kHz drive
* first the references and then the outputs. Per pair:
*   up, zero, down   Cs halves on the references for d = +1, 0, -1, Cf on the outputs through fres
*   ref              every bottom plate on vcm
* The other pair's top plates are on vcmi, as while it samples the residue. Left floating, they
* would follow the outputs through its Cf and couple into the summing nodes.
* The ref copy gives the references' own coupling into the summing nodes, which moves no charge in
* operation, so it is taken off the other copies' reference charge.

.param vcm=0.55 vcmi=0.20 refp=0.80 refn=0.30 freq=100k lfix=1e7 kbs=0.88
.options rshunt=1e12

* SUPPLIES AND DRIVES
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vrefp refp 0 dc {refp} ac 1
vrefn refn 0 dc {refn} ac 1 180
voutp outp 0 dc {vcm} ac 0
voutn outn 0 dc {vcm} ac 0 180

* SUMMING-NODE AMMETERS
vsp_aup sp_aup 0 {vcmi}
vsn_aup sn_aup 0 {vcmi}
vsp_azero sp_azero 0 {vcmi}
vsn_azero sn_azero 0 {vcmi}
vsp_adown sp_adown 0 {vcmi}
vsn_adown sn_adown 0 {vcmi}
vsp_aref sp_aref 0 {vcmi}
vsn_aref sn_aref 0 {vcmi}
vsp_bup sp_bup 0 {vcmi}
vsn_bup sn_bup 0 {vcmi}
vsp_bzero sp_bzero 0 {vcmi}
vsn_bzero sn_bzero 0 {vcmi}
vsp_bdown sp_bdown 0 {vcmi}
vsn_bdown sn_bdown 0 {vcmi}
vsp_bref sp_bref 0 {vcmi}
vsn_bref sn_bref 0 {vcmi}

* PAIR A
xaup vcm vcm outp outn sp_aup sn_aup vcmi vcm refp refn
+ vss vdd vss vss vss vdd vss vdd
+ vdd vss vss vdd vdd vss vss vdd
+ vdd vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vdd vss nowtel_caparray
xazero vcm vcm outp outn sp_azero sn_azero vcmi vcm refp refn
+ vss vdd vss vss vss vdd vss vdd
+ vdd vss vss vdd vss vdd vdd vss
+ vdd vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vdd vss nowtel_caparray
xadown vcm vcm outp outn sp_adown sn_adown vcmi vcm refp refn
+ vss vdd vss vss vss vdd vss vdd
+ vss vdd vdd vss vss vdd vdd vss
+ vdd vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vdd vss nowtel_caparray
xaref vcm vcm outp outn sp_aref sn_aref vcmi vcm refp refn
+ vss vdd vss vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd
+ vdd vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vss vdd vdd vss nowtel_caparray

* PAIR B
xbup vcm vcm outp outn sp_bup sn_bup vcmi vcm refp refn
+ vdd vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vss vdd vss vdd
+ vdd vss vss vdd vdd vss vss vdd
+ vdd vss vdd vdd vss nowtel_caparray
xbzero vcm vcm outp outn sp_bzero sn_bzero vcmi vcm refp refn
+ vdd vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vss vdd vss vdd
+ vdd vss vss vdd vss vdd vdd vss
+ vdd vss vdd vdd vss nowtel_caparray
xbdown vcm vcm outp outn sp_bdown sn_bdown vcmi vcm refp refn
+ vdd vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vss vdd vss vdd
+ vss vdd vdd vss vss vdd vdd vss
+ vdd vss vdd vdd vss nowtel_caparray
xbref vcm vcm outp outn sp_bref sn_bref vcmi vcm refp refn
+ vdd vss vss vss vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss
+ vss vdd vss vdd vss vdd vss vdd
+ vss vss vdd vdd vss nowtel_caparray

* BOOTSTRAP FIXTURES
* fres closes the Cf switches of both pairs in the up, zero and down copies. A dc operating point
* holds no charge on their bootstrap capacitors, so each capacitor top is held 0.88 vdd above vcm
* through an inductor that is open at 100 kHz.
vboot boot vcm {kbs*vdd}
lbaup_ap xaup.xa_res_cfp.top boot {lfix}
lbaup_an xaup.xa_res_cfn.top boot {lfix}
lbaup_bp xaup.xb_res_cfp.top boot {lfix}
lbaup_bn xaup.xb_res_cfn.top boot {lfix}
lbazero_ap xazero.xa_res_cfp.top boot {lfix}
lbazero_an xazero.xa_res_cfn.top boot {lfix}
lbazero_bp xazero.xb_res_cfp.top boot {lfix}
lbazero_bn xazero.xb_res_cfn.top boot {lfix}
lbadown_ap xadown.xa_res_cfp.top boot {lfix}
lbadown_an xadown.xa_res_cfn.top boot {lfix}
lbadown_bp xadown.xb_res_cfp.top boot {lfix}
lbadown_bn xadown.xb_res_cfn.top boot {lfix}
lbbup_ap xbup.xa_res_cfp.top boot {lfix}
lbbup_an xbup.xa_res_cfn.top boot {lfix}
lbbup_bp xbup.xb_res_cfp.top boot {lfix}
lbbup_bn xbup.xb_res_cfn.top boot {lfix}
lbbzero_ap xbzero.xa_res_cfp.top boot {lfix}
lbbzero_an xbzero.xa_res_cfn.top boot {lfix}
lbbzero_bp xbzero.xb_res_cfp.top boot {lfix}
lbbzero_bn xbzero.xb_res_cfn.top boot {lfix}
lbbdown_ap xbdown.xa_res_cfp.top boot {lfix}
lbbdown_an xbdown.xa_res_cfn.top boot {lfix}
lbbdown_bp xbdown.xb_res_cfp.top boot {lfix}
lbbdown_bn xbdown.xb_res_cfn.top boot {lfix}

.ac lin 1 {freq} {freq}

.control
save vsp_aup#branch vsn_aup#branch vsp_azero#branch vsn_azero#branch
+ vsp_adown#branch vsn_adown#branch vsp_aref#branch vsn_aref#branch
+ vsp_bup#branch vsn_bup#branch vsp_bzero#branch vsn_bzero#branch
+ vsp_bdown#branch vsn_bdown#branch vsp_bref#branch vsn_bref#branch

* REFERENCES DRIVEN
run
let q_ap_up = imag(vsp_aup#branch) - imag(vsp_aref#branch)
let q_an_up = imag(vsn_aup#branch) - imag(vsn_aref#branch)
let q_ap_zero = imag(vsp_azero#branch) - imag(vsp_aref#branch)
let q_an_zero = imag(vsn_azero#branch) - imag(vsn_aref#branch)
let q_ap_down = imag(vsp_adown#branch) - imag(vsp_aref#branch)
let q_an_down = imag(vsn_adown#branch) - imag(vsn_aref#branch)
let q_bp_up = imag(vsp_bup#branch) - imag(vsp_bref#branch)
let q_bn_up = imag(vsn_bup#branch) - imag(vsn_bref#branch)
let q_bp_zero = imag(vsp_bzero#branch) - imag(vsp_bref#branch)
let q_bn_zero = imag(vsn_bzero#branch) - imag(vsn_bref#branch)
let q_bp_down = imag(vsp_bdown#branch) - imag(vsp_bref#branch)
let q_bn_down = imag(vsn_bdown#branch) - imag(vsn_bref#branch)

* OUTPUTS DRIVEN
alter vrefp acmag = 0
alter vrefn acmag = 0
alter voutp acmag = 1
alter voutn acmag = 1
run
let level_ap_up = ac1.q_ap_up/imag(vsp_aup#branch)
let level_an_up = ac1.q_an_up/imag(vsn_aup#branch)
let level_ap_zero = ac1.q_ap_zero/imag(vsp_azero#branch)
let level_an_zero = ac1.q_an_zero/imag(vsn_azero#branch)
let level_ap_down = ac1.q_ap_down/imag(vsp_adown#branch)
let level_an_down = ac1.q_an_down/imag(vsn_adown#branch)
let level_bp_up = ac1.q_bp_up/imag(vsp_bup#branch)
let level_bn_up = ac1.q_bn_up/imag(vsn_bup#branch)
let level_bp_zero = ac1.q_bp_zero/imag(vsp_bzero#branch)
let level_bn_zero = ac1.q_bn_zero/imag(vsn_bzero#branch)
let level_bp_down = ac1.q_bp_down/imag(vsp_bdown#branch)
let level_bn_down = ac1.q_bn_down/imag(vsn_bdown#branch)

* WORST DEPARTURE FROM d
let worst = max(abs(level_ap_up - 1), abs(level_an_up - 1))
let worst = max(worst, max(abs(level_ap_zero), abs(level_an_zero)))
let worst = max(worst, max(abs(level_ap_down + 1), abs(level_an_down + 1)))
let worst = max(worst, max(abs(level_bp_up - 1), abs(level_bn_up - 1)))
let worst = max(worst, max(abs(level_bp_zero), abs(level_bn_zero)))
let worst = max(worst, max(abs(level_bp_down + 1), abs(level_bn_down + 1)))
let error_pct = 100*worst
echo "level_ap_up = $&level_ap_up"
echo "level_an_up = $&level_an_up"
echo "level_ap_zero = $&level_ap_zero"
echo "level_an_zero = $&level_an_zero"
echo "level_ap_down = $&level_ap_down"
echo "level_an_down = $&level_an_down"
echo "level_bp_up = $&level_bp_up"
echo "level_bn_up = $&level_bn_up"
echo "level_bp_zero = $&level_bp_zero"
echo "level_bn_zero = $&level_bn_zero"
echo "level_bp_down = $&level_bp_down"
echo "level_bn_down = $&level_bn_down"
echo "dac_error_pct = $&error_pct"
rusage time
.endc

.end
