NOWTEL ota open-loop differential gain

* Each output carries 1.6 pF: the next pair, the feedback network, comparators, cmfb, switches and
* wiring. With the OTA's own output that is the 1.8 pF of the settling budget.
* Inductors close both loops at dc and open them above 1 Hz, so the ac run sees the open loop.

.param vcm=0.55 lfix=1e7

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
cvcm vcm 0 1n
vpd pd 0 0
xbias pd vbn vbnc vbp vbpc vbcm vcmi vdd vss nowtel_bias

* BLOCK AND LOADS
xota inp inn outp outn cmfb vbn vbnc vbp vbpc pd vdd vss nowtel_ota
clp outp 0 1.6p
cln outn 0 1.6p
ccm cmfb 0 0.3p

* INPUTS, AC THROUGH 100 OHM
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
racp acp acpr 100
racn acn acnr 100
cacp acpr inp 1
cacn acnr inn 1

* DC FIXTURES
lfp inn fp {lfix}
efp fp fpd vcmi 0 1
efpd fpd 0 outp outn 0.5
lfn inp fn {lfix}
efn fn fnd vcmi 0 1
efnd fnd 0 outn outp 0.5
lfcm cmfb fcm {lfix}
efcm fcm fcmp vbcm 0 1
efcmp fcmp fcmn outp vcm 0.5
efcmn fcmn 0 outn vcm 0.5

.ac dec 40 10 10g

.control
save outp outn inp inn
run
let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let phase = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac dc_gain_db find gain at=100
meas ac f_unity when gain=0
meas ac phase_unity find phase when gain=0
let ugf_mhz = f_unity/1e6
let pm_deg = 180 + phase_unity
echo "ota_dc_gain_db = $&dc_gain_db"
echo "ota_ugf_mhz = $&ugf_mhz"
echo "ota_open_loop_pm_deg = $&pm_deg"
rusage time
.endc

.end
