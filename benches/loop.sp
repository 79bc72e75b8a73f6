NOWTEL amplify-phase loop gain, differential and common mode

* Pair A amplifies with d = 0 and pair B samples the residue, the caparray controls held at
* those levels. The two comparators load the residue through their input mux.

.param vcm=0.55 refp=0.80 refn=0.30
.param lfix=1e7 vi_dm=0 ii_dm=0 vi_cm=0 ii_cm=0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp_src 0 {refp}
rrefp refp_src refp 10
crefp refp 0 1n
vrefn refn_src 0 {refn}
rrefn refn_src refn 10
crefn refn 0 1n
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
cvcm vcm 0 1n
vpd pd_src 0 0
xpdbuf pd pd_src vdd vss sg13g2_buf_1

* CMFB PHASES
* Static in the ac runs (ph1 high); the transient toggles them every half period of 41.67 ns
* with 1.5 ns of non-overlap.
vp1 p1_src 0 pulse({vdd} 0 40.17n 0.1n 0.1n 43.06n 83.33n)
vp2 p2_src 0 pulse(0 {vdd} 41.67n 0.1n 0.1n 40.06n 83.33n)
xb1 ph1 p1_src vdd vss sg13g2_buf_2
xi1 ph1b p1_src vdd vss sg13g2_inv_2
xb2 ph2 p2_src vdd vss sg13g2_buf_2
xi2 ph2b p2_src vdd vss sg13g2_inv_2

* BLOCKS UNDER TEST
xbias pd vbn vbnc vbp vbpc vbcm vcmi vdd vss nowtel_bias
xota sumn sump oap oan cmfbo vbn vbnc vbp vbpc pd vdd vss nowtel_ota
xcmfb outp outn cmfb vcm vbcm ph1 ph1b ph2 ph2b vdd vss nowtel_cmfb

* INJECTION
* Middlebrook double injection, the voltage sources in series and the currents into the load side.
vidp outp oap dc 0 ac {vi_dm/2}
vidn outn oan dc 0 ac {-vi_dm/2}
iidp 0 outp dc 0 ac {ii_dm/2}
iidn 0 outn dc 0 ac {-ii_dm/2}
vicm cmfbo cmfb dc 0 ac {vi_cm}
iicm 0 cmfbo dc 0 ac {ii_cm}

* CAPACITOR ARRAY, PAIR A AMPLIFYING AND PAIR B SAMPLING
xcap vcm vcm outp outn sump sumn vcmi vcm refp refn
+ vss vdd vss vss vss vdd vss vdd
+ vdd vss vss vdd vss vdd vdd vss
+ vdd vss vdd vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd
+ vdd vss vdd vdd vss nowtel_caparray

* COMPARATORS IN RESET, SELECTING THE RESIDUE
xhigh vcm vcm outp outn vthp vthn vss vss hi vbn vdd vss nowtel_comparator
xlow vcm vcm outp outn vthn vthp vss vss lo vbn vdd vss nowtel_comparator
vvthp vthp 0 0.6125
vvthn vthn 0 0.4875

* WIRE LOADS
xwsump sump vss cparasitic c=8f       ; summing buses, as in the mdac
xwsumn sumn vss cparasitic c=8f
xwoutp outp vss cparasitic c=40f      ; residue bus, array and comparators
xwoutn outn vss cparasitic c=40f
xwcoup outp outn cparasitic c=2f

* DC FIXTURES
* Every feedback path is capacitive, so inductors close both loops at dc and open them above
* 1 kHz. The summing nodes are servoed to a zero residue and cmfb to the steady state of the
* switched-capacitor cmfb, vbcm plus the output common-mode error.
lfsp sump fsp {lfix}
lfsn sumn fsn {lfix}
bfsp fsp 0 v=v(vcmi)+0.5*(v(outp)-v(outn))
bfsn fsn 0 v=v(vcmi)-0.5*(v(outp)-v(outn))
lfcm cmfb fcm {lfix}
bfcm fcm 0 v=v(vbcm)+0.5*(v(outp)+v(outn))-v(vcm)

* The residue switches that are on are bootstrapped. A dc operating point cannot hold the charge
* of their bootstrap capacitors, so each capacitor is set to 0.88 vdd above its input, the level
* that the switch keeps after charge sharing with its gate.
lbs1 xcap.xa_res_cfp.top fbs1 {lfix}
bbs1 fbs1 0 v=v(outp)+0.88*v(vdd)
lbs2 xcap.xa_res_cfn.top fbs2 {lfix}
bbs2 fbs2 0 v=v(outn)+0.88*v(vdd)
lbs3 xcap.xb_res_cfp.top fbs3 {lfix}
bbs3 fbs3 0 v=v(outp)+0.88*v(vdd)
lbs4 xcap.xb_res_cfn.top fbs4 {lfix}
bbs4 fbs4 0 v=v(outn)+0.88*v(vdd)
lbs5 xcap.xb_res_csap.top fbs5 {lfix}
bbs5 fbs5 0 v=v(outp)+0.88*v(vdd)
lbs6 xcap.xb_res_csbp.top fbs6 {lfix}
bbs6 fbs6 0 v=v(outp)+0.88*v(vdd)
lbs7 xcap.xb_res_csan.top fbs7 {lfix}
bbs7 fbs7 0 v=v(outn)+0.88*v(vdd)
lbs8 xcap.xb_res_csbn.top fbs8 {lfix}
bbs8 fbs8 0 v=v(outn)+0.88*v(vdd)

.control
save outp outn oap oan cmfb cmfbo vcm vcmi sump sumn vidp#branch vidn#branch vicm#branch
op
let vocm_op = 0.5*(v(outp)+v(outn))
let vod_op = v(outp)-v(outn)
set vocm_op_v = "$&vocm_op"
set vod_op_v = "$&vod_op"

* DIFFERENTIAL LOOP
alterparam vi_dm=1
reset
ac dec 40 1k 3g
alterparam vi_dm=0
alterparam ii_dm=1
reset
ac dec 40 1k 3g
let tv = -(ac1.v(oap)-ac1.v(oan))/(ac1.v(outp)-ac1.v(outn))
let ix = -(ac2.vidp#branch-ac2.vidn#branch)/2
let ti = -ix/(ix+0.5)
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac dm_fc when tdm_db=0 fall=1
meas ac dm_ph find tdm_ph at=dm_fc
meas ac dm_dc find tdm_db at=1e4
let dm_pm = 180+dm_ph
let dm_fc_mhz = dm_fc/1e6
set dm_pm_s = "$&dm_pm"
set dm_fc_s = "$&dm_fc_mhz"
set dm_dc_s = "$&dm_dc"

* COMMON-MODE LOOP
alterparam ii_dm=0
alterparam vi_cm=1
reset
ac dec 40 1k 3g
alterparam vi_cm=0
alterparam ii_cm=1
reset
ac dec 40 1k 3g
let tvc = -ac3.v(cmfb)/ac3.v(cmfbo)
let ixc = -ac4.vicm#branch
let tic = -ixc/(ixc+1)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac cm_fc when tcm_db=0 fall=1
meas ac cm_ph find tcm_ph at=cm_fc
meas ac cm_dc find tcm_db at=1e4
let cm_pm = 180+cm_ph
let cm_fc_mhz = cm_fc/1e6
set cm_pm_s = "$&cm_pm"
set cm_fc_s = "$&cm_fc_mhz"
set cm_dc_s = "$&cm_dc"

* OPERATING POINT AGAINST A TRANSIENT
* The fixtures drop to 1 H, since larger inductors stall the first time step. Over 210 ns a 1 H
* fixture passes well under 1 fC for a 10 mV offset, so the switched circuit keeps its own
* operating point. The output common mode is read at the end of the third ph1 slot, after both
* cmfb refresh sets have switched twice.
alterparam ii_cm=0
alterparam lfix=1
reset
tran 0.1n 210n
let vocm_t = 0.5*(v(outp)+v(outn))
meas tran vocm_tran avg vocm_t from=204n to=206n
let op_error_mv = 1000*abs(vocm_tran - $vocm_op_v)
set op_error_s = "$&op_error_mv"

echo "vocm_op_v = $vocm_op_v"
echo "vod_op_v = $vod_op_v"
echo "vocm_tran_v = $&vocm_tran"
echo "op_error_mv = $op_error_s"
if op_error_mv > 10
  echo "operating point check failed, the fixtures hold a point that the switched circuit does not reach"
else
  echo "dm_pm_deg = $dm_pm_s"
  echo "cm_pm_deg = $cm_pm_s"
  echo "dm_fc_mhz = $dm_fc_s"
  echo "cm_fc_mhz = $cm_fc_s"
  echo "dm_dc_gain_db = $dm_dc_s"
  echo "cm_dc_gain_db = $cm_dc_s"
end
.endc

.end
