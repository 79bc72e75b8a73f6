NOWTEL amplify-phase loop gain, differential and common mode

* Pair A amplifies with d = 0 and pair B samples the residue, the caparray controls held at
* those levels. The two comparators load the residue through their input mux.

.param vcm=0.55 refp=0.80 refn=0.30
.param lfix=1e7 kbs=0.88
.options rshunt=1e12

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
* The phases stay static, ph1 high, through the ac runs. The transient toggles them every half
* period of 41.67 ns with 1.5 ns of non-overlap.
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
vidp outp oap dc 0 ac 0
vidn outn oan dc 0 ac 0 180
iidp 0 outp dc 0 ac 0
iidn 0 outn dc 0 ac 0 180
vicm cmfbo cmfb dc 0 ac 0
iicm 0 cmfbo dc 0 ac 0

* BOOSTER LOOPS
* Each booster reaches its cascode gate through an rsil bar inside the OTA. A current v/R from the
* booster end of the bar to the gate end stands for a source v in series with the bar, and a current
* into the gate end for the current injection, so the loops break without touching the cell. R is
* read from a copy of the bar at the operating point.
ivnp xota.bnp xota.gnp dc 0 ac 0
iinp 0 xota.gnp dc 0 ac 0
ivnn xota.bnn xota.gnn dc 0 ac 0
iinn 0 xota.gnn dc 0 ac 0
ivpp xota.bpp xota.gpp dc 0 ac 0
iipp 0 xota.gpp dc 0 ac 0
ivpn xota.bpn xota.gpn dc 0 ac 0
iipn 0 xota.gpn dc 0 ac 0
xrbar rbar 0 0 rsil w=1u l=2u
vrbar rbar 0 dc 0.01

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
efsp fsp fspd vcmi 0 1
efspd fspd 0 outp outn 0.5
lfsn sumn fsn {lfix}
efsn fsn fsnd vcmi 0 1
efsnd fsnd 0 outn outp 0.5
lfcm cmfb fcm {lfix}
efcm fcm fcmp vbcm 0 1
efcmp fcmp fcmn outp vcm 0.5
efcmn fcmn 0 outn vcm 0.5

* The residue switches that are on are bootstrapped. A dc operating point cannot hold the charge
* of their bootstrap capacitors (the switch would sit at 150 kohm at slow_cold), so each capacitor
* top is set to 0.88 vdd above the switch input, the level the switch keeps after charge sharing
* with its gate. The inner node names are those of the caparray and bootswitch cells, so these
* lines must follow any renaming there.
lbs1 xcap.xa_res_cfp.top fbs1 {lfix}
vbs1 fbs1 gbs1 {kbs*vdd}
ebs1 gbs1 0 outp 0 1
lbs2 xcap.xa_res_cfn.top fbs2 {lfix}
vbs2 fbs2 gbs2 {kbs*vdd}
ebs2 gbs2 0 outn 0 1
lbs3 xcap.xb_res_cfp.top fbs3 {lfix}
vbs3 fbs3 gbs3 {kbs*vdd}
ebs3 gbs3 0 outp 0 1
lbs4 xcap.xb_res_cfn.top fbs4 {lfix}
vbs4 fbs4 gbs4 {kbs*vdd}
ebs4 gbs4 0 outn 0 1
lbs5 xcap.xb_res_csap.top fbs5 {lfix}
vbs5 fbs5 gbs5 {kbs*vdd}
ebs5 gbs5 0 outp 0 1
lbs6 xcap.xb_res_csbp.top fbs6 {lfix}
vbs6 fbs6 gbs6 {kbs*vdd}
ebs6 gbs6 0 outp 0 1
lbs7 xcap.xb_res_csan.top fbs7 {lfix}
vbs7 fbs7 gbs7 {kbs*vdd}
ebs7 gbs7 0 outn 0 1
lbs8 xcap.xb_res_csbn.top fbs8 {lfix}
vbs8 fbs8 gbs8 {kbs*vdd}
ebs8 gbs8 0 outn 0 1

.control
save outp outn oap oan cmfb cmfbo vcm vcmi sump sumn vidp#branch vidn#branch vicm#branch vrbar#branch xota.bnp xota.gnp xota.bnn xota.gnn xota.bpp xota.gpp xota.bpn xota.gpn
op
let vocm_op = 0.5*(v(outp)+v(outn))
let vod_op_mv = 1000*(v(outp)-v(outn))
let r_bar = -0.01/vrbar#branch
set r_bar_s = "$&r_bar"
set vocm_op_v = "$&vocm_op"
set vod_op_s = "$&vod_op_mv"

* DIFFERENTIAL LOOP
* Each run starts from the operating point above; alter keeps it, where a reset would solve again.
alter @vidp[acmag]=0.5
alter @vidn[acmag]=0.5
ac dec 40 1k 3g
alter @vidp[acmag]=0
alter @vidn[acmag]=0
alter @iidp[acmag]=0.5
alter @iidn[acmag]=0.5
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
alter @iidp[acmag]=0
alter @iidn[acmag]=0
alter @vicm[acmag]=1
ac dec 40 1k 3g
alter @vicm[acmag]=0
alter @iicm[acmag]=1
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

* BOOSTER LOOPS
alter @iicm[acmag]=0
alter @ivnp[acmag]=1
ac dec 40 1k 3g
alter @ivnp[acmag]=0
alter @iinp[acmag]=1
ac dec 40 1k 3g
alter @iinp[acmag]=0
let tv_np = -(ac5.v(xota.gnp) - $r_bar_s)/ac5.v(xota.gnp)
let id_np = (ac6.v(xota.bnp) - ac6.v(xota.gnp))/$r_bar_s
let ti_np = -id_np/(id_np + 1)
let t_np = (tv_np*ti_np - 1)/(tv_np + ti_np + 2)
let t_np_db = db(t_np)
let t_np_ph = 180/pi*cph(t_np)
meas ac np_fc when t_np_db=0 fall=1
meas ac np_ph find t_np_ph at=np_fc
let np_pm = 180+np_ph
let np_fc_mhz = np_fc/1e6
set np_pm_s = "$&np_pm"
set np_fc_s = "$&np_fc_mhz"

alter @ivnn[acmag]=1
ac dec 40 1k 3g
alter @ivnn[acmag]=0
alter @iinn[acmag]=1
ac dec 40 1k 3g
alter @iinn[acmag]=0
let tv_nn = -(ac7.v(xota.gnn) - $r_bar_s)/ac7.v(xota.gnn)
let id_nn = (ac8.v(xota.bnn) - ac8.v(xota.gnn))/$r_bar_s
let ti_nn = -id_nn/(id_nn + 1)
let t_nn = (tv_nn*ti_nn - 1)/(tv_nn + ti_nn + 2)
let t_nn_db = db(t_nn)
let t_nn_ph = 180/pi*cph(t_nn)
meas ac nn_fc when t_nn_db=0 fall=1
meas ac nn_ph find t_nn_ph at=nn_fc
let nn_pm = 180+nn_ph
let nn_fc_mhz = nn_fc/1e6
set nn_pm_s = "$&nn_pm"
set nn_fc_s = "$&nn_fc_mhz"

alter @ivpp[acmag]=1
ac dec 40 1k 3g
alter @ivpp[acmag]=0
alter @iipp[acmag]=1
ac dec 40 1k 3g
alter @iipp[acmag]=0
let tv_pp = -(ac9.v(xota.gpp) - $r_bar_s)/ac9.v(xota.gpp)
let id_pp = (ac10.v(xota.bpp) - ac10.v(xota.gpp))/$r_bar_s
let ti_pp = -id_pp/(id_pp + 1)
let t_pp = (tv_pp*ti_pp - 1)/(tv_pp + ti_pp + 2)
let t_pp_db = db(t_pp)
let t_pp_ph = 180/pi*cph(t_pp)
meas ac pp_fc when t_pp_db=0 fall=1
meas ac pp_ph find t_pp_ph at=pp_fc
let pp_pm = 180+pp_ph
let pp_fc_mhz = pp_fc/1e6
set pp_pm_s = "$&pp_pm"
set pp_fc_s = "$&pp_fc_mhz"

alter @ivpn[acmag]=1
ac dec 40 1k 3g
alter @ivpn[acmag]=0
alter @iipn[acmag]=1
ac dec 40 1k 3g
alter @iipn[acmag]=0
let tv_pn = -(ac11.v(xota.gpn) - $r_bar_s)/ac11.v(xota.gpn)
let id_pn = (ac12.v(xota.bpn) - ac12.v(xota.gpn))/$r_bar_s
let ti_pn = -id_pn/(id_pn + 1)
let t_pn = (tv_pn*ti_pn - 1)/(tv_pn + ti_pn + 2)
let t_pn_db = db(t_pn)
let t_pn_ph = 180/pi*cph(t_pn)
meas ac pn_fc when t_pn_db=0 fall=1
meas ac pn_ph find t_pn_ph at=pn_fc
let pn_pm = 180+pn_ph
let pn_fc_mhz = pn_fc/1e6
set pn_pm_s = "$&pn_pm"
set pn_fc_s = "$&pn_fc_mhz"

* OPERATING POINT AGAINST A TRANSIENT
* The fixtures drop to 1 H, since larger inductors stall the first time step. Over 210 ns a 1 H
* fixture passes well under 1 fC for a 10 mV offset, so the switched circuit keeps its own
* operating point. The output common mode is read at the end of the third ph1 slot, after both
* cmfb refresh sets have switched twice.
alter lfsp=1
alter lfsn=1
alter lfcm=1
alter lbs1=1
alter lbs2=1
alter lbs3=1
alter lbs4=1
alter lbs5=1
alter lbs6=1
alter lbs7=1
alter lbs8=1
tran 0.1n 210n
let vocm_t = 0.5*(v(outp)+v(outn))
meas tran vocm_tran avg vocm_t from=204n to=206n
let op_error_mv = 1000*abs(vocm_tran - $vocm_op_v)
set op_error_s = "$&op_error_mv"

echo "vocm_op_v = $vocm_op_v"
echo "vod_op_mv = $vod_op_s"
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
  echo "booster_np_pm_deg = $np_pm_s"
  echo "booster_nn_pm_deg = $nn_pm_s"
  echo "booster_pp_pm_deg = $pp_pm_s"
  echo "booster_pn_pm_deg = $pn_pm_s"
  echo "booster_np_fc_mhz = $np_fc_s"
  echo "booster_nn_fc_mhz = $nn_fc_s"
  echo "booster_pp_fc_mhz = $pp_fc_s"
  echo "booster_pn_fc_mhz = $pn_fc_s"
end
rusage time
.endc

.end
