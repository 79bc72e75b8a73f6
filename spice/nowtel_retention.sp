.subckt nowtel_retention_bit d q wl vddl vdd vss

* STORAGE
XMp1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; 0.1 nA off at fast_hot against 1.1 nA at l=0.13u
XMn1a q qb n1 vss sg13_lv_nmos w=0.15u l=0.13u ; stacked, 0.3 nA off at fast_hot
XMn1b n1 qb vss vss sg13_lv_nmos w=0.15u l=0.13u ; as XMn1a
XMp2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ; as XMp1
XMn2a qb q n2 vss sg13_lv_nmos w=0.15u l=0.13u ; as XMn1a
XMn2b n2 q vss vss sg13_lv_nmos w=0.15u l=0.13u ; as XMn1a

* WRITE
* The data reach only gates, so a vddl net never meets a vdd drain. d and its complement pick the
* side that the strobe pulls low.
XMdp db d vddl vddl sg13_lv_pmos w=0.15u l=0.13u
XMdn db d vss vss sg13_lv_nmos w=0.15u l=0.13u
XMw1 qb d x vss sg13_lv_nmos w=0.15u l=0.13u ; two short NMOS in series against one long PMOS
XMw0 q db x vss sg13_lv_nmos w=0.15u l=0.13u ; as XMw1
XMs x wl vss vss sg13_lv_nmos w=0.15u l=0.13u ; as XMw1
.ends nowtel_retention_bit

.subckt nowtel_retention_valid q wl por vdd vss

* STORAGE
* The cell leans to q low, so a slow supply ramp that the power-on reset misses still leaves the
* table marked invalid.
XMp1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMn1a q qb n1 vss sg13_lv_nmos w=0.3u l=0.13u ; twice the pull-down of the other side
XMn1b n1 qb vss vss sg13_lv_nmos w=0.3u l=0.13u ; as XMn1a
XMp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; twice the pull-up of the other side
XMn2a qb q n2 vss sg13_lv_nmos w=0.15u l=0.13u
XMn2b n2 q vss vss sg13_lv_nmos w=0.15u l=0.13u
XCq q vss cap_cmim w=3u l=3u ; 14 fF holds q low while vdd ramps

* SET AND CLEAR
XMset qb wl vss vss sg13_lv_nmos w=0.3u l=0.13u
XMclear q por vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends nowtel_retention_valid

* Supplies come first. ngspice took a port named vdd at the end of this long list for the
* expression {vdd} whenever the deck defines a parameter vdd, which left the array unpowered.
.subckt nowtel_retention vddl vdd vss clk commit wen por d11p_0 d11p_1 d11p_2 d11p_3 d11p_4 d11p_5 d11p_6 d11p_7
+ d11p_8 d11p_9 d11p_10 d11p_11 d11m_0 d11m_1 d11m_2 d11m_3 d11m_4 d11m_5 d11m_6 d11m_7 d11m_8
+ d11m_9 d11m_10 d11m_11 d10p_0 d10p_1 d10p_2 d10p_3 d10p_4 d10p_5 d10p_6 d10p_7 d10p_8 d10p_9
+ d10p_10 d10m_0 d10m_1 d10m_2 d10m_3 d10m_4 d10m_5 d10m_6 d10m_7 d10m_8 d10m_9 d10m_10 d9p_0 d9p_1
+ d9p_2 d9p_3 d9p_4 d9p_5 d9p_6 d9p_7 d9p_8 d9p_9 d9m_0 d9m_1 d9m_2 d9m_3 d9m_4 d9m_5 d9m_6 d9m_7
+ d9m_8 d9m_9 d8p_0 d8p_1 d8p_2 d8p_3 d8p_4 d8p_5 d8p_6 d8p_7 d8p_8 d8m_0 d8m_1 d8m_2 d8m_3 d8m_4
+ d8m_5 d8m_6 d8m_7 d8m_8 d7p_0 d7p_1 d7p_2 d7p_3 d7p_4 d7p_5 d7p_6 d7p_7 d7m_0 d7m_1 d7m_2 d7m_3
+ d7m_4 d7m_5 d7m_6 d7m_7 d6p_0 d6p_1 d6p_2 d6p_3 d6p_4 d6p_5 d6p_6 d6m_0 d6m_1 d6m_2 d6m_3 d6m_4
+ d6m_5 d6m_6 d5p_0 d5p_1 d5p_2 d5p_3 d5p_4 d5p_5 d5m_0 d5m_1 d5m_2 d5m_3 d5m_4 d5m_5 d4p_0 d4p_1
+ d4p_2 d4p_3 d4p_4 d4m_0 d4m_1 d4m_2 d4m_3 d4m_4 d3p_0 d3p_1 d3p_2 d3p_3 d3m_0 d3m_1 d3m_2 d3m_3
+ d2p_0 d2p_1 d2p_2 d2m_0 d2m_1 d2m_2 d1p_0 d1p_1 d1p_2 d1m_0 d1m_1 d1m_2 d0p_0 d0p_1 d0p_2 d0m_0
+ d0m_1 d0m_2
+ q11p_0 q11p_1 q11p_2 q11p_3 q11p_4 q11p_5 q11p_6 q11p_7 q11p_8 q11p_9 q11p_10 q11p_11 q11m_0
+ q11m_1 q11m_2 q11m_3 q11m_4 q11m_5 q11m_6 q11m_7 q11m_8 q11m_9 q11m_10 q11m_11 q10p_0 q10p_1
+ q10p_2 q10p_3 q10p_4 q10p_5 q10p_6 q10p_7 q10p_8 q10p_9 q10p_10 q10m_0 q10m_1 q10m_2 q10m_3 q10m_4
+ q10m_5 q10m_6 q10m_7 q10m_8 q10m_9 q10m_10 q9p_0 q9p_1 q9p_2 q9p_3 q9p_4 q9p_5 q9p_6 q9p_7 q9p_8
+ q9p_9 q9m_0 q9m_1 q9m_2 q9m_3 q9m_4 q9m_5 q9m_6 q9m_7 q9m_8 q9m_9 q8p_0 q8p_1 q8p_2 q8p_3 q8p_4
+ q8p_5 q8p_6 q8p_7 q8p_8 q8m_0 q8m_1 q8m_2 q8m_3 q8m_4 q8m_5 q8m_6 q8m_7 q8m_8 q7p_0 q7p_1 q7p_2
+ q7p_3 q7p_4 q7p_5 q7p_6 q7p_7 q7m_0 q7m_1 q7m_2 q7m_3 q7m_4 q7m_5 q7m_6 q7m_7 q6p_0 q6p_1 q6p_2
+ q6p_3 q6p_4 q6p_5 q6p_6 q6m_0 q6m_1 q6m_2 q6m_3 q6m_4 q6m_5 q6m_6 q5p_0 q5p_1 q5p_2 q5p_3 q5p_4
+ q5p_5 q5m_0 q5m_1 q5m_2 q5m_3 q5m_4 q5m_5 q4p_0 q4p_1 q4p_2 q4p_3 q4p_4 q4m_0 q4m_1 q4m_2 q4m_3
+ q4m_4 q3p_0 q3p_1 q3p_2 q3p_3 q3m_0 q3m_1 q3m_2 q3m_3 q2p_0 q2p_1 q2p_2 q2m_0 q2m_1 q2m_2 q1p_0
+ q1p_1 q1p_2 q1m_0 q1m_1 q1m_2 q0p_0 q0p_1 q0p_2 q0m_0 q0m_1 q0m_2
+ valid

* COMMIT
* wen is low while iso is asserted and from the first edge that finds pd high, and changes only
* just after clock edges. A commit therefore starts only if pd was low at the edge before, and the
* strobe, once started, runs to its end on vdd whatever pd does.
Xrequest requestb commit wen vdd vss sg13g2_nand2_1 ; isolation gate of the commit request
Xstart_d start_d requestb vdd vss sg13g2_inv_1
Xstart strobe clk start_d strobe_reset vdd vss sg13g2_dfrbpq_1

* STROBE WIDTH
Xdelay1 delay1 strobe vdd vss sg13g2_dlygate4sd3_1 ; four delay cells, a few ns against the fraction of a ns that flips a cell
Xdelay2 delay2 delay1 vdd vss sg13g2_dlygate4sd3_1
Xdelay3 delay3 delay2 vdd vss sg13g2_dlygate4sd3_1
Xdelay4 done delay3 vdd vss sg13g2_dlygate4sd3_1
Xstrobe_reset strobe_reset done por vdd vss sg13g2_nor2_1
Xwl wl strobe vdd vss sg13g2_buf_4 ; 162 write gates
XWwl wl vss cparasitic c=100f ; strobe route across the array

* VALID
* The valid strobe follows the data strobe and lasts until the reset of the start register ends.
Xvalid_wl valid_wl strobe done vdd vss sg13g2_nor2b_1
Xvalid valid valid_wl por vdd vss nowtel_retention_valid

* W_11[+1]
Xb11p_0 d11p_0 q11p_0 wl vddl vdd vss nowtel_retention_bit
Xb11p_1 d11p_1 q11p_1 wl vddl vdd vss nowtel_retention_bit
Xb11p_2 d11p_2 q11p_2 wl vddl vdd vss nowtel_retention_bit
Xb11p_3 d11p_3 q11p_3 wl vddl vdd vss nowtel_retention_bit
Xb11p_4 d11p_4 q11p_4 wl vddl vdd vss nowtel_retention_bit
Xb11p_5 d11p_5 q11p_5 wl vddl vdd vss nowtel_retention_bit
Xb11p_6 d11p_6 q11p_6 wl vddl vdd vss nowtel_retention_bit
Xb11p_7 d11p_7 q11p_7 wl vddl vdd vss nowtel_retention_bit
Xb11p_8 d11p_8 q11p_8 wl vddl vdd vss nowtel_retention_bit
Xb11p_9 d11p_9 q11p_9 wl vddl vdd vss nowtel_retention_bit
Xb11p_10 d11p_10 q11p_10 wl vddl vdd vss nowtel_retention_bit
Xb11p_11 d11p_11 q11p_11 wl vddl vdd vss nowtel_retention_bit

* W_11[-1]
Xb11m_0 d11m_0 q11m_0 wl vddl vdd vss nowtel_retention_bit
Xb11m_1 d11m_1 q11m_1 wl vddl vdd vss nowtel_retention_bit
Xb11m_2 d11m_2 q11m_2 wl vddl vdd vss nowtel_retention_bit
Xb11m_3 d11m_3 q11m_3 wl vddl vdd vss nowtel_retention_bit
Xb11m_4 d11m_4 q11m_4 wl vddl vdd vss nowtel_retention_bit
Xb11m_5 d11m_5 q11m_5 wl vddl vdd vss nowtel_retention_bit
Xb11m_6 d11m_6 q11m_6 wl vddl vdd vss nowtel_retention_bit
Xb11m_7 d11m_7 q11m_7 wl vddl vdd vss nowtel_retention_bit
Xb11m_8 d11m_8 q11m_8 wl vddl vdd vss nowtel_retention_bit
Xb11m_9 d11m_9 q11m_9 wl vddl vdd vss nowtel_retention_bit
Xb11m_10 d11m_10 q11m_10 wl vddl vdd vss nowtel_retention_bit
Xb11m_11 d11m_11 q11m_11 wl vddl vdd vss nowtel_retention_bit

* W_10[+1]
Xb10p_0 d10p_0 q10p_0 wl vddl vdd vss nowtel_retention_bit
Xb10p_1 d10p_1 q10p_1 wl vddl vdd vss nowtel_retention_bit
Xb10p_2 d10p_2 q10p_2 wl vddl vdd vss nowtel_retention_bit
Xb10p_3 d10p_3 q10p_3 wl vddl vdd vss nowtel_retention_bit
Xb10p_4 d10p_4 q10p_4 wl vddl vdd vss nowtel_retention_bit
Xb10p_5 d10p_5 q10p_5 wl vddl vdd vss nowtel_retention_bit
Xb10p_6 d10p_6 q10p_6 wl vddl vdd vss nowtel_retention_bit
Xb10p_7 d10p_7 q10p_7 wl vddl vdd vss nowtel_retention_bit
Xb10p_8 d10p_8 q10p_8 wl vddl vdd vss nowtel_retention_bit
Xb10p_9 d10p_9 q10p_9 wl vddl vdd vss nowtel_retention_bit
Xb10p_10 d10p_10 q10p_10 wl vddl vdd vss nowtel_retention_bit

* W_10[-1]
Xb10m_0 d10m_0 q10m_0 wl vddl vdd vss nowtel_retention_bit
Xb10m_1 d10m_1 q10m_1 wl vddl vdd vss nowtel_retention_bit
Xb10m_2 d10m_2 q10m_2 wl vddl vdd vss nowtel_retention_bit
Xb10m_3 d10m_3 q10m_3 wl vddl vdd vss nowtel_retention_bit
Xb10m_4 d10m_4 q10m_4 wl vddl vdd vss nowtel_retention_bit
Xb10m_5 d10m_5 q10m_5 wl vddl vdd vss nowtel_retention_bit
Xb10m_6 d10m_6 q10m_6 wl vddl vdd vss nowtel_retention_bit
Xb10m_7 d10m_7 q10m_7 wl vddl vdd vss nowtel_retention_bit
Xb10m_8 d10m_8 q10m_8 wl vddl vdd vss nowtel_retention_bit
Xb10m_9 d10m_9 q10m_9 wl vddl vdd vss nowtel_retention_bit
Xb10m_10 d10m_10 q10m_10 wl vddl vdd vss nowtel_retention_bit

* W_9[+1]
Xb9p_0 d9p_0 q9p_0 wl vddl vdd vss nowtel_retention_bit
Xb9p_1 d9p_1 q9p_1 wl vddl vdd vss nowtel_retention_bit
Xb9p_2 d9p_2 q9p_2 wl vddl vdd vss nowtel_retention_bit
Xb9p_3 d9p_3 q9p_3 wl vddl vdd vss nowtel_retention_bit
Xb9p_4 d9p_4 q9p_4 wl vddl vdd vss nowtel_retention_bit
Xb9p_5 d9p_5 q9p_5 wl vddl vdd vss nowtel_retention_bit
Xb9p_6 d9p_6 q9p_6 wl vddl vdd vss nowtel_retention_bit
Xb9p_7 d9p_7 q9p_7 wl vddl vdd vss nowtel_retention_bit
Xb9p_8 d9p_8 q9p_8 wl vddl vdd vss nowtel_retention_bit
Xb9p_9 d9p_9 q9p_9 wl vddl vdd vss nowtel_retention_bit

* W_9[-1]
Xb9m_0 d9m_0 q9m_0 wl vddl vdd vss nowtel_retention_bit
Xb9m_1 d9m_1 q9m_1 wl vddl vdd vss nowtel_retention_bit
Xb9m_2 d9m_2 q9m_2 wl vddl vdd vss nowtel_retention_bit
Xb9m_3 d9m_3 q9m_3 wl vddl vdd vss nowtel_retention_bit
Xb9m_4 d9m_4 q9m_4 wl vddl vdd vss nowtel_retention_bit
Xb9m_5 d9m_5 q9m_5 wl vddl vdd vss nowtel_retention_bit
Xb9m_6 d9m_6 q9m_6 wl vddl vdd vss nowtel_retention_bit
Xb9m_7 d9m_7 q9m_7 wl vddl vdd vss nowtel_retention_bit
Xb9m_8 d9m_8 q9m_8 wl vddl vdd vss nowtel_retention_bit
Xb9m_9 d9m_9 q9m_9 wl vddl vdd vss nowtel_retention_bit

* W_8[+1]
Xb8p_0 d8p_0 q8p_0 wl vddl vdd vss nowtel_retention_bit
Xb8p_1 d8p_1 q8p_1 wl vddl vdd vss nowtel_retention_bit
Xb8p_2 d8p_2 q8p_2 wl vddl vdd vss nowtel_retention_bit
Xb8p_3 d8p_3 q8p_3 wl vddl vdd vss nowtel_retention_bit
Xb8p_4 d8p_4 q8p_4 wl vddl vdd vss nowtel_retention_bit
Xb8p_5 d8p_5 q8p_5 wl vddl vdd vss nowtel_retention_bit
Xb8p_6 d8p_6 q8p_6 wl vddl vdd vss nowtel_retention_bit
Xb8p_7 d8p_7 q8p_7 wl vddl vdd vss nowtel_retention_bit
Xb8p_8 d8p_8 q8p_8 wl vddl vdd vss nowtel_retention_bit

* W_8[-1]
Xb8m_0 d8m_0 q8m_0 wl vddl vdd vss nowtel_retention_bit
Xb8m_1 d8m_1 q8m_1 wl vddl vdd vss nowtel_retention_bit
Xb8m_2 d8m_2 q8m_2 wl vddl vdd vss nowtel_retention_bit
Xb8m_3 d8m_3 q8m_3 wl vddl vdd vss nowtel_retention_bit
Xb8m_4 d8m_4 q8m_4 wl vddl vdd vss nowtel_retention_bit
Xb8m_5 d8m_5 q8m_5 wl vddl vdd vss nowtel_retention_bit
Xb8m_6 d8m_6 q8m_6 wl vddl vdd vss nowtel_retention_bit
Xb8m_7 d8m_7 q8m_7 wl vddl vdd vss nowtel_retention_bit
Xb8m_8 d8m_8 q8m_8 wl vddl vdd vss nowtel_retention_bit

* W_7[+1]
Xb7p_0 d7p_0 q7p_0 wl vddl vdd vss nowtel_retention_bit
Xb7p_1 d7p_1 q7p_1 wl vddl vdd vss nowtel_retention_bit
Xb7p_2 d7p_2 q7p_2 wl vddl vdd vss nowtel_retention_bit
Xb7p_3 d7p_3 q7p_3 wl vddl vdd vss nowtel_retention_bit
Xb7p_4 d7p_4 q7p_4 wl vddl vdd vss nowtel_retention_bit
Xb7p_5 d7p_5 q7p_5 wl vddl vdd vss nowtel_retention_bit
Xb7p_6 d7p_6 q7p_6 wl vddl vdd vss nowtel_retention_bit
Xb7p_7 d7p_7 q7p_7 wl vddl vdd vss nowtel_retention_bit

* W_7[-1]
Xb7m_0 d7m_0 q7m_0 wl vddl vdd vss nowtel_retention_bit
Xb7m_1 d7m_1 q7m_1 wl vddl vdd vss nowtel_retention_bit
Xb7m_2 d7m_2 q7m_2 wl vddl vdd vss nowtel_retention_bit
Xb7m_3 d7m_3 q7m_3 wl vddl vdd vss nowtel_retention_bit
Xb7m_4 d7m_4 q7m_4 wl vddl vdd vss nowtel_retention_bit
Xb7m_5 d7m_5 q7m_5 wl vddl vdd vss nowtel_retention_bit
Xb7m_6 d7m_6 q7m_6 wl vddl vdd vss nowtel_retention_bit
Xb7m_7 d7m_7 q7m_7 wl vddl vdd vss nowtel_retention_bit

* W_6[+1]
Xb6p_0 d6p_0 q6p_0 wl vddl vdd vss nowtel_retention_bit
Xb6p_1 d6p_1 q6p_1 wl vddl vdd vss nowtel_retention_bit
Xb6p_2 d6p_2 q6p_2 wl vddl vdd vss nowtel_retention_bit
Xb6p_3 d6p_3 q6p_3 wl vddl vdd vss nowtel_retention_bit
Xb6p_4 d6p_4 q6p_4 wl vddl vdd vss nowtel_retention_bit
Xb6p_5 d6p_5 q6p_5 wl vddl vdd vss nowtel_retention_bit
Xb6p_6 d6p_6 q6p_6 wl vddl vdd vss nowtel_retention_bit

* W_6[-1]
Xb6m_0 d6m_0 q6m_0 wl vddl vdd vss nowtel_retention_bit
Xb6m_1 d6m_1 q6m_1 wl vddl vdd vss nowtel_retention_bit
Xb6m_2 d6m_2 q6m_2 wl vddl vdd vss nowtel_retention_bit
Xb6m_3 d6m_3 q6m_3 wl vddl vdd vss nowtel_retention_bit
Xb6m_4 d6m_4 q6m_4 wl vddl vdd vss nowtel_retention_bit
Xb6m_5 d6m_5 q6m_5 wl vddl vdd vss nowtel_retention_bit
Xb6m_6 d6m_6 q6m_6 wl vddl vdd vss nowtel_retention_bit

* W_5[+1]
Xb5p_0 d5p_0 q5p_0 wl vddl vdd vss nowtel_retention_bit
Xb5p_1 d5p_1 q5p_1 wl vddl vdd vss nowtel_retention_bit
Xb5p_2 d5p_2 q5p_2 wl vddl vdd vss nowtel_retention_bit
Xb5p_3 d5p_3 q5p_3 wl vddl vdd vss nowtel_retention_bit
Xb5p_4 d5p_4 q5p_4 wl vddl vdd vss nowtel_retention_bit
Xb5p_5 d5p_5 q5p_5 wl vddl vdd vss nowtel_retention_bit

* W_5[-1]
Xb5m_0 d5m_0 q5m_0 wl vddl vdd vss nowtel_retention_bit
Xb5m_1 d5m_1 q5m_1 wl vddl vdd vss nowtel_retention_bit
Xb5m_2 d5m_2 q5m_2 wl vddl vdd vss nowtel_retention_bit
Xb5m_3 d5m_3 q5m_3 wl vddl vdd vss nowtel_retention_bit
Xb5m_4 d5m_4 q5m_4 wl vddl vdd vss nowtel_retention_bit
Xb5m_5 d5m_5 q5m_5 wl vddl vdd vss nowtel_retention_bit

* W_4[+1]
Xb4p_0 d4p_0 q4p_0 wl vddl vdd vss nowtel_retention_bit
Xb4p_1 d4p_1 q4p_1 wl vddl vdd vss nowtel_retention_bit
Xb4p_2 d4p_2 q4p_2 wl vddl vdd vss nowtel_retention_bit
Xb4p_3 d4p_3 q4p_3 wl vddl vdd vss nowtel_retention_bit
Xb4p_4 d4p_4 q4p_4 wl vddl vdd vss nowtel_retention_bit

* W_4[-1]
Xb4m_0 d4m_0 q4m_0 wl vddl vdd vss nowtel_retention_bit
Xb4m_1 d4m_1 q4m_1 wl vddl vdd vss nowtel_retention_bit
Xb4m_2 d4m_2 q4m_2 wl vddl vdd vss nowtel_retention_bit
Xb4m_3 d4m_3 q4m_3 wl vddl vdd vss nowtel_retention_bit
Xb4m_4 d4m_4 q4m_4 wl vddl vdd vss nowtel_retention_bit

* W_3[+1]
Xb3p_0 d3p_0 q3p_0 wl vddl vdd vss nowtel_retention_bit
Xb3p_1 d3p_1 q3p_1 wl vddl vdd vss nowtel_retention_bit
Xb3p_2 d3p_2 q3p_2 wl vddl vdd vss nowtel_retention_bit
Xb3p_3 d3p_3 q3p_3 wl vddl vdd vss nowtel_retention_bit

* W_3[-1]
Xb3m_0 d3m_0 q3m_0 wl vddl vdd vss nowtel_retention_bit
Xb3m_1 d3m_1 q3m_1 wl vddl vdd vss nowtel_retention_bit
Xb3m_2 d3m_2 q3m_2 wl vddl vdd vss nowtel_retention_bit
Xb3m_3 d3m_3 q3m_3 wl vddl vdd vss nowtel_retention_bit

* W_2[+1]
Xb2p_0 d2p_0 q2p_0 wl vddl vdd vss nowtel_retention_bit
Xb2p_1 d2p_1 q2p_1 wl vddl vdd vss nowtel_retention_bit
Xb2p_2 d2p_2 q2p_2 wl vddl vdd vss nowtel_retention_bit

* W_2[-1]
Xb2m_0 d2m_0 q2m_0 wl vddl vdd vss nowtel_retention_bit
Xb2m_1 d2m_1 q2m_1 wl vddl vdd vss nowtel_retention_bit
Xb2m_2 d2m_2 q2m_2 wl vddl vdd vss nowtel_retention_bit

* W_1[+1]
Xb1p_0 d1p_0 q1p_0 wl vddl vdd vss nowtel_retention_bit
Xb1p_1 d1p_1 q1p_1 wl vddl vdd vss nowtel_retention_bit
Xb1p_2 d1p_2 q1p_2 wl vddl vdd vss nowtel_retention_bit

* W_1[-1]
Xb1m_0 d1m_0 q1m_0 wl vddl vdd vss nowtel_retention_bit
Xb1m_1 d1m_1 q1m_1 wl vddl vdd vss nowtel_retention_bit
Xb1m_2 d1m_2 q1m_2 wl vddl vdd vss nowtel_retention_bit

* W_0[+1]
Xb0p_0 d0p_0 q0p_0 wl vddl vdd vss nowtel_retention_bit
Xb0p_1 d0p_1 q0p_1 wl vddl vdd vss nowtel_retention_bit
Xb0p_2 d0p_2 q0p_2 wl vddl vdd vss nowtel_retention_bit

* W_0[-1]
Xb0m_0 d0m_0 q0m_0 wl vddl vdd vss nowtel_retention_bit
Xb0m_1 d0m_1 q0m_1 wl vddl vdd vss nowtel_retention_bit
Xb0m_2 d0m_2 q0m_2 wl vddl vdd vss nowtel_retention_bit

.ends nowtel_retention
