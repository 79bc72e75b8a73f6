.subckt nowtel_phasegen clk pd ph1 ph1e ph2 ph2e latch gclk vdd vss

* CLOCK GATE
Xrun run pd vdd vss sg13g2_inv_1
Xgate gated clk run vdd vss sg13g2_lgcp_1
Xgatedb gatedb gated vdd vss sg13g2_inv_1
* The stopped clock rests low, which would leave ph2 high, so pd forces the ph2 side as if clk were high.
Xhold hold gated pd vdd vss sg13g2_or2_1

* NON-OVERLAP CORE
Xcore1 core1 gatedb back2 vdd vss sg13g2_nor2_1
Xcore2 core2 hold back1 vdd vss sg13g2_nor2_1

* PHASE 1
Xtail1 tail1 core1 vdd vss sg13g2_dlygate4sd3_1
Xlate1 late1 core1 tail1 vdd vss sg13g2_or2_1
Xout1 ph1 late1 vdd vss sg13g2_buf_4
Xearly1 early1 core1 vdd vss sg13g2_buf_1
Xoute1 ph1e early1 vdd vss sg13g2_buf_2

* PHASE 2
Xtail2 tail2 core2 vdd vss sg13g2_dlygate4sd3_1
Xlate2 late2 core2 tail2 vdd vss sg13g2_or2_1
Xout2 ph2 late2 vdd vss sg13g2_buf_4
Xearly2 early2 core2 vdd vss sg13g2_buf_1
Xoute2 ph2e early2 vdd vss sg13g2_buf_2

* NON-OVERLAP DELAY
* The delay starts at the core, ahead of the tail that holds the late phase. The tail's delay is then
* subtracted from the non-overlap, which narrows its spread over the corners to fit 1.0 to 2.0 ns.
Xback1a back1a core1 vdd vss sg13g2_dlygate4sd3_1
Xback1b back1b back1a vdd vss sg13g2_dlygate4sd3_1
Xback1c back1c back1b vdd vss sg13g2_dlygate4sd3_1
Xback1d back1d back1c vdd vss sg13g2_dlygate4sd3_1
Xback1e back1 back1d vdd vss sg13g2_buf_1
Xback2a back2a core2 vdd vss sg13g2_dlygate4sd3_1
Xback2b back2b back2a vdd vss sg13g2_dlygate4sd3_1
Xback2c back2c back2b vdd vss sg13g2_dlygate4sd3_1
Xback2d back2d back2c vdd vss sg13g2_dlygate4sd3_1
Xback2e back2 back2d vdd vss sg13g2_buf_1

* COMPARATOR STROBE
Xlatch latch ph1e ph2e pd vdd vss sg13g2_nor3_1

* SEQUENCER CLOCK
* gclk rises after ph2 has fallen and falls after ph1 has fallen, so the enables that the sequencer
* registers on it never change under a phase that is still high.
Xseq1 seq1 gated ph1 vdd vss sg13g2_nor2_1
Xseq2 seq2 ph2 seq1 vdd vss sg13g2_nor2_1
Xgclk gclk seq2 vdd vss sg13g2_buf_4

.ends nowtel_phasegen
