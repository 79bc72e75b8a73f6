switch on-resistance of the capacitor array with its real drivers
.include corner.spice
.include spice/nowtel_switch_drivers.sp
.include spice/nowtel_caparray.sp

* SUPPLY AND SWEPT LEVEL
* Every measured switch sits between lev and a node held dv above or below it. lev steps from 0.20 to
* 0.85 V in 6 ns steps, and each current is read at the end of its step.
.param dv=5m
vdd vdd 0 {vdd}
vlev lev 0 pwl(0 0.2 15n 0.2 15.5n 0.25 21n 0.25 21.5n 0.3 27n 0.3 27.5n 0.35 33n 0.35 33.5n 0.4
+ 39n 0.4 39.5n 0.45 45n 0.45 45.5n 0.5 51n 0.5 51.5n 0.55 57n 0.55 57.5n 0.6 63n 0.6 63.5n 0.65
+ 69n 0.65 69.5n 0.7 75n 0.7 75.5n 0.75 81n 0.75 81.5n 0.8 87n 0.8 87.5n 0.85)
vup levup lev {dv}
vdn levdn lev {-dv}
vmid mid 0 0.55
vcmi cmi 0 0.2
vrefp rp 0 0.8
vrefn rn 0 0.3

* DRIVER INPUTS
* The run starts in the reset state of the sequencer (rst and idle in ph2), which gives every plate a
* DC path. ph2 falls at 3 ns, the reset enables at 4 ns, and ph1 and ph1e rise at 5 ns, so every
* bootstrapped switch charges its capacitor once and then holds.
vphase phs 0 pwl(0 0 5n 0 5.1n {vdd})
xphase ph phs vdd 0 sg13g2_buf_1
vphaseb phbs 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xphaseb phb phbs vdd 0 sg13g2_buf_1
vreset rsts 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xreset rst rsts vdd 0 sg13g2_buf_1
vhigh high 0 {vdd}
vlow low 0 0

* AMPLIFY SET
* Pair B amplifies on d = 0 (hi = 0, lo = 1) while pair A samples the residue.
xamp_drv ph ph phb phb low
+ low low low high low low low low
+ low low low low rst rst rst low
+ low low low low low high
+ amp_cph1 amp_cph1b amp_cph2 amp_cph2b amp_cmpclk amp_cmpsel
+ amp_a_top amp_a_sum amp_a_in amp_a_res amp_a_vcm amp_a_vcmb amp_a_vcma amp_a_vcmab
+ amp_a_sa_pos amp_a_sa_posb amp_a_sa_neg amp_a_sa_negb amp_a_sb_pos amp_a_sb_posb amp_a_sb_neg amp_a_sb_negb
+ amp_b_top amp_b_sum amp_b_res amp_b_vcm amp_b_vcmb amp_b_vcma amp_b_vcmab
+ amp_b_sa_pos amp_b_sa_posb amp_b_sa_neg amp_b_sa_negb amp_b_sb_pos amp_b_sb_posb amp_b_sb_neg amp_b_sb_negb
+ amp_fres amp_idle amp_idleb low high vdd vdd 0 nowtel_switch_drivers
xamp mid mid lev lev lev lev lev mid lev lev
+ amp_a_top amp_a_sum amp_a_in amp_a_res amp_a_vcm amp_a_vcmb amp_a_vcma amp_a_vcmab
+ amp_a_sa_pos amp_a_sa_posb amp_a_sa_neg amp_a_sa_negb amp_a_sb_pos amp_a_sb_posb amp_a_sb_neg amp_a_sb_negb
+ amp_b_top amp_b_sum amp_b_res amp_b_vcm amp_b_vcmb amp_b_vcma amp_b_vcmab
+ amp_b_sa_pos amp_b_sa_posb amp_b_sa_neg amp_b_sa_negb amp_b_sb_pos amp_b_sb_posb amp_b_sb_neg amp_b_sb_negb
+ amp_fres amp_idle amp_idleb vdd 0 nowtel_caparray
vboot_res xamp.csa_ap levup 0
vtop_vcmi xamp.top_ap levup 0
vtop_sum xamp.top_bp levup 0
vdac_refp xamp.csa_bp levdn 0
vdac_refn xamp.csb_bp levup 0

* TRACK SET
* Pair A tracks the input and pair B is reset, with the OTA idle.
xtrk_drv ph ph phb phb low
+ high low low low low high high low
+ low low low low rst rst rst low
+ low low low low low low
+ trk_cph1 trk_cph1b trk_cph2 trk_cph2b trk_cmpclk trk_cmpsel
+ trk_a_top trk_a_sum trk_a_in trk_a_res trk_a_vcm trk_a_vcmb trk_a_vcma trk_a_vcmab
+ trk_a_sa_pos trk_a_sa_posb trk_a_sa_neg trk_a_sa_negb trk_a_sb_pos trk_a_sb_posb trk_a_sb_neg trk_a_sb_negb
+ trk_b_top trk_b_sum trk_b_res trk_b_vcm trk_b_vcmb trk_b_vcma trk_b_vcmab
+ trk_b_sa_pos trk_b_sa_posb trk_b_sa_neg trk_b_sa_negb trk_b_sb_pos trk_b_sb_posb trk_b_sb_neg trk_b_sb_negb
+ trk_fres trk_idle trk_idleb low high vdd vdd 0 nowtel_switch_drivers
xtrk lev lev lev trk_outn trk_sump trk_sumn cmi lev rp rn
+ trk_a_top trk_a_sum trk_a_in trk_a_res trk_a_vcm trk_a_vcmb trk_a_vcma trk_a_vcmab
+ trk_a_sa_pos trk_a_sa_posb trk_a_sa_neg trk_a_sa_negb trk_a_sb_pos trk_a_sb_posb trk_a_sb_neg trk_a_sb_negb
+ trk_b_top trk_b_sum trk_b_res trk_b_vcm trk_b_vcmb trk_b_vcma trk_b_vcmab
+ trk_b_sa_pos trk_b_sa_posb trk_b_sa_neg trk_b_sa_negb trk_b_sb_pos trk_b_sb_posb trk_b_sb_neg trk_b_sb_negb
+ trk_fres trk_idle trk_idleb vdd 0 nowtel_caparray
vboot_in xtrk.csa_ap levup 0
vtg_vcm xtrk.csb_bp levup 0
vtg_short trk_outn levup 0

.tran 50p 93n 0 0.5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata switches.txt i(vboot_res) i(vboot_in) i(vtop_vcmi) i(vtop_sum) i(vdac_refp) i(vdac_refn) i(vtg_vcm) i(vtg_short)
.endc
.end
