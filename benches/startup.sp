NOWTEL bias start-up after a supply ramp and after power-down release

* vdd ramps from 0 in 100 ns and the bias runs until 1.2 us. pd is then high for 0.5 us and falls
* at 1.7 us. Each start-up time runs from the end of the ramp or from the fall of pd to the last
* time a bias current leaves 1% of its final value. The currents are copies of vbn and vbp in
* mirrors of the interface size, held at mid-rail.

.param vcm=0.55 tramp=100n tpd_on=1.2u tpd_off=1.7u tend=2.9u

* SUPPLIES AND REFERENCES
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
cvcm vcm 0 1n
vpd pd_src 0 pwl(0 0 {tpd_on} 0 {tpd_on+0.2n} {vdd} {tpd_off} {vdd} {tpd_off+0.2n} 0)
xpdbuf pd pd_src vdd vss sg13g2_buf_1
vclk clk_src 0 0
xclkbuf cmpclk clk_src vdd vss sg13g2_buf_1

* CMFB PHASES, 12 MHZ WITH 1.5 NS OF NON-OVERLAP
vp1 p1_src 0 pulse(0 {vdd} 0 0.1n 0.1n 40.07n 83.33n)
vp2 p2_src 0 pulse(0 {vdd} 41.67n 0.1n 0.1n 40.07n 83.33n)
xb1 ph1 p1_src vdd vss sg13g2_buf_2
xi1 ph1b p1_src vdd vss sg13g2_inv_2
xb2 ph2 p2_src vdd vss sg13g2_buf_2
xi2 ph2b p2_src vdd vss sg13g2_inv_2

* BIAS AND ITS LOADS
xbias pd vbn vbnc vbp vbpc vbcm vcmi vdd vss nowtel_bias
xota sumn sump outp outn cmfb vbn vbnc vbp vbpc pd vdd vss nowtel_ota
xcmfb outp outn cmfb vcm vbcm ph1 ph1b ph2 ph2b vdd vss nowtel_cmfb
xhigh vcm vcm vcm vcm vcm vcm vss cmpclk hi vbn vdd vss nowtel_comparator
xlow vcm vcm vcm vcm vcm vcm vss cmpclk lo vbn vdd vss nowtel_comparator

* IDLE CONFIGURATION OF THE OTA
xsip sump vdd vcmi vss sg13_lv_nmos w=4u l=0.13u    ; idle switch, summing node to vcmi
xsin sumn vdd vcmi vss sg13_lv_nmos w=4u l=0.13u    ; as xsip
xshn outp vdd outn vss sg13_lv_nmos w=2u l=0.13u    ; idle output short, nmos half
xshp outp vss outn vdd sg13_lv_pmos w=4u l=0.13u    ; pmos half
xlp outp vss cap_cmim w=25.8u l=25.8u               ; 1.0 pF, the sampling pair
xln outn vss cap_cmim w=25.8u l=25.8u               ; as xlp
xtp sump vss cap_cmim w=25.8u l=25.8u               ; 1.0 pF, top plates of one pair
xtn sumn vss cap_cmim w=25.8u l=25.8u               ; as xtp

* CURRENT PROBES
xprn in_n vbn vss vss sg13_lv_nmos w=2u l=1u        ; interface nmos mirror, 10 uA at typical
vprn mid in_n 0
xprp in_p vbp vdd vdd sg13_lv_pmos w=4u l=1u        ; interface pmos mirror, 10 uA at typical
vprp in_p mid 0
bmid mid 0 v=0.5*v(vdd)

.tran 2n {tend}

.control
save vdd pd vcmi vprn#branch vprp#branch
run
let i_n = vprn#branch
let i_p = vprp#branch

* FINAL CURRENTS
meas tran in_a avg i_n from=1.1u to=1.2u
meas tran ip_a avg i_p from=1.1u to=1.2u
meas tran in_b avg i_n from=2.8u to=2.9u
meas tran ip_b avg i_p from=2.8u to=2.9u

* SETTLING TO 1%
let en_a = abs(i_n/in_a - 1)
let ep_a = abs(i_p/ip_a - 1)
let en_b = abs(i_n/in_b - 1)
let ep_b = abs(i_p/ip_b - 1)
meas tran tn_a when en_a=0.01 cross=last from=0 to=1.2u
meas tran tp_a when ep_a=0.01 cross=last from=0 to=1.2u
meas tran tn_b when en_b=0.01 cross=last from=1.7u to=2.9u
meas tran tp_b when ep_b=0.01 cross=last from=1.7u to=2.9u
let ramp_us = (0.5*(tn_a+tp_a+abs(tn_a-tp_a)) - 100n)*1e6
let pd_us = (0.5*(tn_b+tp_b+abs(tn_b-tp_b)) - 1.7u)*1e6
let startup_us = 0.5*(ramp_us+pd_us+abs(ramp_us-pd_us))
let bias_na = in_b*1e6
let bias_pa = ip_b*1e6
meas tran vcmi_end avg v(vcmi) from=2.8u to=2.9u
let ev = abs(v(vcmi) - vcmi_end)
meas tran tv_b when ev=2m cross=last from=1.7u to=2.9u
let vcmi_us = (tv_b - 1.7u)*1e6

echo "ramp_us = $&ramp_us"
echo "pd_release_us = $&pd_us"
echo "startup_us = $&startup_us"
echo "vbn_copy_ua = $&bias_na"
echo "vbp_copy_ua = $&bias_pa"
echo "vcmi_final_v = $&vcmi_end"
echo "vcmi_2mv_us = $&vcmi_us"
rusage time
.endc

.end
