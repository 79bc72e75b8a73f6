.subckt nowtel_phasegen clk pd ph1 ph1e ph2 ph2e latch gclk vdd vss

* CLOCK GATE
Xrun run pd vdd vss sg13g2_inv_1 ; two gate inputs
Xgate gated clk run vdd vss sg13g2_lgcp_1 ; three gate inputs
* The latch of sg13g2_lgcp_1 has no reset and can power up open, so pd also clears both sides of
* the gated clock at once.
Xgatedb gatedb gated run vdd vss sg13g2_nand2_1 ; one gate input
* The stopped clock rests low, which would leave ph2 high, so pd forces the ph2 side as if clk were high.
Xhold hold gated pd vdd vss sg13g2_or2_1 ; one gate input

* NON-OVERLAP CORE
Xcore1 core1 gatedb back2 vdd vss sg13g2_nor2_1 ; four gate inputs
Xcore2 core2 hold back1 vdd vss sg13g2_nor2_1 ; as Xcore1

* PHASE 1
Xtail1 tail1 core1 vdd vss sg13g2_dlygate4sd3_1 ; early lead of 0.36 to 0.65 ns
Xlate1 late1 core1 tail1 vdd vss sg13g2_or2_1 ; one buffer
Xout1 ph1 late1 vdd vss sg13g2_buf_4 ; nine gate inputs of the drivers, gclk and the strobe
Xearly1 early1 core1 vdd vss sg13g2_buf_1 ; matches the rise of Xlate1
Xoute1 ph1e early1 vdd vss sg13g2_buf_2 ; two gate inputs of the drivers

* PHASE 2
Xtail2 tail2 core2 vdd vss sg13g2_dlygate4sd3_1 ; as phase 1
Xlate2 late2 core2 tail2 vdd vss sg13g2_or2_1 ; as phase 1
Xout2 ph2 late2 vdd vss sg13g2_buf_4 ; as phase 1
Xearly2 early2 core2 vdd vss sg13g2_buf_1 ; as phase 1
Xoute2 ph2e early2 vdd vss sg13g2_buf_2 ; as phase 1

* NON-OVERLAP DELAY
* The delay starts at the core, ahead of the tail that holds the late phase. The tail's delay is then
* subtracted from the non-overlap, which narrows its spread over the corners to fit 1.0 to 2.0 ns.
Xback1a back1a core1 vdd vss sg13g2_dlygate4sd3_1 ; long-channel stages, the least spread over corners
Xback1b back1b back1a vdd vss sg13g2_dlygate4sd3_1 ; as Xback1a
Xback1c back1c back1b vdd vss sg13g2_dlygate4sd3_1 ; as Xback1a
Xback1d back1d back1c vdd vss sg13g2_dlygate4sd3_1 ; as Xback1a
Xback1e back1 back1d vdd vss sg13g2_buf_1 ; trims the non-overlap to 1.06 ns at fast_hot
Xback2a back2a core2 vdd vss sg13g2_dlygate4sd3_1 ; as Xback1a
Xback2b back2b back2a vdd vss sg13g2_dlygate4sd3_1 ; as Xback1a
Xback2c back2c back2b vdd vss sg13g2_dlygate4sd3_1 ; as Xback1a
Xback2d back2d back2c vdd vss sg13g2_dlygate4sd3_1 ; as Xback1a
Xback2e back2 back2d vdd vss sg13g2_buf_1 ; as Xback1e

* COMPARATOR STROBE
* The strobe rises on the late phase, a whole early lead after the top-plate switches have opened, so
* the comparators' kickback never reaches the charge that the sampling pair holds.
Xlatch latch ph1 ph2 pd vdd vss sg13g2_nor3_1 ; one buffer in the drivers

* SEQUENCER CLOCK
* gclk rises after ph2 has fallen and falls after ph1 has fallen, so the enables that the sequencer
* registers on it never change under a phase that is still high.
Xseq1 seq1 gated ph1 vdd vss sg13g2_nor2_1 ; one gate input
Xseq2 seq2 ph2 seq1 vdd vss sg13g2_nor2_1 ; one buffer
Xgclk gclk seq2 vdd vss sg13g2_buf_4 ; 37 clock pins of the sequencer, about 100 fF

.ends nowtel_phasegen
