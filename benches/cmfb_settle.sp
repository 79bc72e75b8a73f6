NOWTEL cmfb common-mode settling on its own

* The outputs stand at vcm until 4 us and their common mode then steps up by 50 mV. The cmfb
* node drives the gates of the OTA's top sources, and in steady state it stands at vbcm plus the
* common-mode error. cm_settle_ns runs from the step to the last time that cmfb leaves 1 mV of
* its final level, and cm_error_mv is that level's distance from the ideal one. The switches'
* charge injection leaves a few millivolts there.

.param vcm=0.55 vstep=50m tstep=4u tend=8u

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
cvcm vcm 0 1n
vvbcm vbcm_src 0 {vdd-0.45}
rvbcm vbcm_src vbcm 3k
cvbcm vbcm 0 0.6p

* OUTPUTS THROUGH THE OTA'S CLOSED-LOOP OUTPUT IMPEDANCE
vop op_src 0 pwl(0 {vcm+0.1} {tstep} {vcm+0.1} {tstep+1n} {vcm+0.1+vstep})
ron op_src outp 2k
von on_src 0 pwl(0 {vcm-0.1} {tstep} {vcm-0.1} {tstep+1n} {vcm-0.1+vstep})
roo on_src outn 2k
clp outp 0 1p
cln outn 0 1p

* PHASES, 12 MHZ WITH 1.5 NS OF NON-OVERLAP
vp1 p1_src 0 pulse(0 {vdd} 0 0.1n 0.1n 40.07n 83.33n)
vp2 p2_src 0 pulse(0 {vdd} 41.67n 0.1n 0.1n 40.07n 83.33n)
xb1 ph1 p1_src vdd vss sg13g2_buf_2
xi1 ph1b p1_src vdd vss sg13g2_inv_2
xb2 ph2 p2_src vdd vss sg13g2_buf_2
xi2 ph2b p2_src vdd vss sg13g2_inv_2

* BLOCK AND ITS LOAD, THE TOP SOURCES OF THE OTA
xcmfb outp outn cmfb vcm vbcm ph1 ph1b ph2 ph2b vdd vss nowtel_cmfb
xlp srcp cmfb vdd vdd sg13_lv_pmos w=220u l=0.5u ng=44
xln srcn cmfb vdd vdd sg13_lv_pmos w=220u l=0.5u ng=44
vsp srcp 0 {vdd-0.14}
vsn srcn 0 {vdd-0.14}

.tran 1n {tend}

.control
save cmfb vbcm outp outn vcm
run

* SETTLING TO 1 MV
* cmfb is sampled at the end of each ph2, clear of the switching steps.
let target = v(vbcm) + 0.5*(v(outp)+v(outn)) - v(vcm)
meas tran before avg target from=3.75u to=3.9167u
meas tran final avg target from=7.75u to=7.9167u
meas tran settled find v(cmfb) at=3.99944u
meas tran ending find v(cmfb) at=7.99928u
let t_last = 4u
let k = 0
while k < 47
  let sample = (49 + k)*83.3333n - 0.4n
  meas tran level find v(cmfb) at=$&sample
  if abs(level - ending) > 1m
    let t_last = sample
  end
  let k = k + 1
end
let settle_ns = (t_last - 4u)*1e9
let before_mv = (settled - before)*1e3
let error_mv = (ending - final)*1e3
echo "cm_settle_ns = $&settle_ns"
echo "cm_error_mv = $&error_mv"
echo "cm_error_before_mv = $&before_mv"
rusage time
.endc

.end
