.subckt nowtel_ota inp inn outp outn cmfb vbn vbnc vbp vbpc pd vdd vss

* INPUT PAIR
xmt tm vbp vdd vdd sg13_lv_pmos w=132u l=1u ng=33           ; 33 x the vbp diode, 330 uA for the pair's gm at slow_hot
xst tail pd tm vdd sg13_lv_pmos w=24u l=0.13u ng=6          ; power-down cut on the drain side, so the mirror keeps its vgs
xm1 foldn inp tail tail sg13_lv_pmos w=120u l=0.3u ng=24    ; n-well on the source, wide for gm at the hot corners
xm2 foldp inn tail tail sg13_lv_pmos w=120u l=0.3u ng=24    ; matches xm1

* FOLDING SINKS
xm3 foldp vbl vss vss sg13_lv_nmos w=300u l=0.75u ng=60     ; 30 x the sink replica, 300 uA, Vdsat near 0.13 V
xm4 foldn vbl vss vss sg13_lv_nmos w=300u l=0.75u ng=60     ; matches xm3

* OUTPUT BRANCH
xm5 outp gnp foldp vss sg13_lv_nmos w=100u l=0.5u ng=20     ; weak inversion so outp reaches 0.30 V over a 0.15 V fold
xm6 outn gnn foldn vss sg13_lv_nmos w=100u l=0.5u ng=20     ; matches xm5
xm7 outp gpp srcp vdd sg13_lv_pmos w=80u l=0.4u ng=16       ; weak inversion so outp reaches 0.80 V at 1.08 V
xm8 outn gpn srcn vdd sg13_lv_pmos w=80u l=0.4u ng=16       ; matches xm7
xm9 srcp cmfb vdd vdd sg13_lv_pmos w=220u l=0.5u ng=44      ; cmfb-controlled source, 135 uA at a 0.14 V drop
xm10 srcn cmfb vdd vdd sg13_lv_pmos w=220u l=0.5u ng=44     ; matches xm9

* SINK REFERENCE
* The replica cascodes take the booster outputs of both sides, so the replica sink sees the fold
* voltage and the 30:1 mirror holds within 3% at every corner.
xmr1 vbl vbp vdd vdd sg13_lv_pmos w=4u l=1u                 ; copy of the vbp diode, 10 uA
xmr2 vbl gnp yr vss sg13_lv_nmos w=9u l=0.5u ng=2           ; with xmr3, a replica of xm5 at half its current density
xmr3 vbl gnn yr vss sg13_lv_nmos w=9u l=0.5u ng=2           ; other half, differential booster swing cancels
xmr4 yr vbl vss vss sg13_lv_nmos w=10u l=0.75u ng=2         ; replica sink, same finger as xm3

* NMOS CASCODE BOOSTERS
* Each compares its fold node with vbnc and drives its cascode gate.
xbnp_t tbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4         ; 40 uA, so the booster loop crosses above the main loop's closed-loop bandwidth
xbnp_a dbp vbnc tbp tbp sg13_lv_pmos w=4u l=1u              ; pmos pair senses the 0.15 V fold node, short to halve its gate on that node
xbnp_b bnp foldp tbp tbp sg13_lv_pmos w=4u l=1u             ; matches xbnp_a
xbnp_c dbp dbp vss vss sg13_lv_nmos w=4u l=3u               ; long load for booster gain, twice as wide for twice the current
xbnp_d bnp dbp vss vss sg13_lv_nmos w=4u l=3u               ; matches xbnp_c
xbnn_t tbn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4         ; as xbnp_t
xbnn_a dbn vbnc tbn tbn sg13_lv_pmos w=4u l=1u              ; as xbnp_a
xbnn_b bnn foldn tbn tbn sg13_lv_pmos w=4u l=1u             ; as xbnp_b
xbnn_c dbn dbn vss vss sg13_lv_nmos w=4u l=3u               ; as xbnp_c
xbnn_d bnn dbn vss vss sg13_lv_nmos w=4u l=3u               ; as xbnp_c

* PMOS CASCODE BOOSTERS
* An nmos pair cannot reach the 0.4 to 0.8 V pmos cascode gate, so a follower shifts its output down.
xbpp_t tpp vbn csp vss sg13_lv_nmos w=1u l=1u               ; 5 uA, this side needs gain more than speed
xbpp_a dpp vbpc tpp vss sg13_lv_nmos w=1u l=0.5u            ; senses srcp, 0.14 V below vdd
xbpp_b hpp srcp tpp vss sg13_lv_nmos w=1u l=0.5u            ; matches xbpp_a
xbpp_c dpp dpp vdd vdd sg13_lv_pmos w=16u l=1u              ; wide load keeps the pair out of triode at 1.08 V
xbpp_d hpp dpp vdd vdd sg13_lv_pmos w=16u l=1u              ; matches xbpp_c
xbpp_f vdd hpp bpp vss sg13_lv_nmos w=4u l=0.5u             ; level-shifting follower
xbpp_s bpp vbn csp vss sg13_lv_nmos w=2u l=1u               ; 10 uA, keeps the follower pole above the booster crossover
xbpp_k hpp vss cap_cmim w=5.7u l=5.7u                       ; 50 fF dominant pole, booster loop margin above 65 deg
xbpp_x csp pdb vss vss sg13_lv_nmos w=4u l=0.13u            ; power-down cut under this booster, 2 mV in use
xbpn_t tpn vbn csn vss sg13_lv_nmos w=1u l=1u               ; as xbpp_t
xbpn_a dpn vbpc tpn vss sg13_lv_nmos w=1u l=0.5u            ; as xbpp_a
xbpn_b hpn srcn tpn vss sg13_lv_nmos w=1u l=0.5u            ; as xbpp_a
xbpn_c dpn dpn vdd vdd sg13_lv_pmos w=16u l=1u              ; as xbpp_c
xbpn_d hpn dpn vdd vdd sg13_lv_pmos w=16u l=1u              ; as xbpp_c
xbpn_f vdd hpn bpn vss sg13_lv_nmos w=4u l=0.5u             ; as xbpp_f
xbpn_s bpn vbn csn vss sg13_lv_nmos w=2u l=1u               ; as xbpp_s
xbpn_k hpn vss cap_cmim w=5.7u l=5.7u                       ; as xbpp_k
xbpn_x csn pdb vss vss sg13_lv_nmos w=4u l=0.13u            ; as xbpp_x

* BOOSTER OUTPUTS
* Each booster reaches its cascode gate through a short rsil bar. The loop bench breaks the booster
* loops there, by currents into both ends of the bar, since it cannot insert a source into this cell.
xrbnp bnp gnp vss rsil w=1u l=2u                            ; about 25 ohm, a pole far above 10 GHz with the cascode gate
xrbnn bnn gnn vss rsil w=1u l=2u                            ; as xrbnp
xrbpp bpp gpp vss rsil w=1u l=2u                            ; as xrbnp
xrbpn bpn gpn vss rsil w=1u l=2u                            ; as xrbnp

* POWER-DOWN
* The bias block clamps vbn, vbnc, vbp and vbpc, and cmfb, vbl and the nmos cascode gates are
* clamped here. Long nmos leak more than short ones in this kit (about 50 against 8 nA/um at
* fast_hot), so the cut switches and clamps on the nmos side are minimum length.
xinv pdb pd vdd vss sg13g2_inv_1
xpdc cmfb pdb vdd vdd sg13_lv_pmos w=1u l=1u                ; turns the top sources off, long against leakage into cmfb
xpdl vbl pd vss vss sg13_lv_nmos w=1u l=0.13u               ; vbl floats once xmr1 is off
xpgnp gnp pd vss vss sg13_lv_nmos w=0.5u l=0.13u            ; nmos cascode gate low
xpgnn gnn pd vss vss sg13_lv_nmos w=0.5u l=0.13u            ; as xpgnp
xpgpp gpp pdb vdd vdd sg13_lv_pmos w=0.5u l=1u              ; pmos cascode gate high, so xm7 and xm9 stack off
xpgpn gpn pdb vdd vdd sg13_lv_pmos w=0.5u l=1u              ; as xpgpp

.ends
