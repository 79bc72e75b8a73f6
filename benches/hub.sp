* OUTSIDE DRIVERS: the hub's kit buffers on clock, strobes and calibration controls
.subckt nowtel_hub clk_in sample_in rst_in pd_in cal_in cpos0_in cpos1_in cpos2_in cpos3_in vfix_in
+ forceh_in forcel_in clk sample rst pd cal cpos0 cpos1 cpos2 cpos3 vfix forceh forcel vddh vss
xclk clk clk_in vddh vss sg13g2_buf_2
xsample sample sample_in vddh vss sg13g2_buf_1
xrst rst rst_in vddh vss sg13g2_buf_1
xpd pd pd_in vddh vss sg13g2_buf_1
xcal cal cal_in vddh vss sg13g2_buf_1
xcpos0 cpos0 cpos0_in vddh vss sg13g2_buf_1
xcpos1 cpos1 cpos1_in vddh vss sg13g2_buf_1
xcpos2 cpos2 cpos2_in vddh vss sg13g2_buf_1
xcpos3 cpos3 cpos3_in vddh vss sg13g2_buf_1
xvfix vfix vfix_in vddh vss sg13g2_buf_1
xforceh forceh forceh_in vddh vss sg13g2_buf_1
xforcel forcel forcel_in vddh vss sg13g2_buf_1
* routing from the hub to the macro's pins
xwclk clk vss cparasitic c=20f
.ends nowtel_hub

* REFERENCES AND INPUT: outside sources through their real impedance. The hub's references and
* common mode come up with its supply, over the bench's supply ramp (ramp, 20 ns unless the bench
* sets it); held at full value while vdd is still near 0, they forward-bias the PMOS switches'
* drain junctions.
.subckt nowtel_sources inp inn refp refn vcm vinp vinn vss ramp=20n
vrefp refp_src vss pwl(0 0 {ramp} 0.8)
rrefp refp_src refp 10
crefp refp vss 1n
vrefn refn_src vss pwl(0 0 {ramp} 0.3)
rrefn refn_src refn 10
crefn refn vss 1n
vvcm vcm_src vss pwl(0 0 {ramp} 0.55)
rvcm vcm_src vcm 10
cvcm vcm vss 1n
rinp vinp inp 1k
rinn vinn inn 1k
.ends nowtel_sources
