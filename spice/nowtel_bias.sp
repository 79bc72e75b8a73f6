.subckt nowtel_bias pd vbn vbnc vbp vbpc vbcm vcmi vdd vss

* CONSTANT-GM CORE
* The nmos pair runs in weak inversion, so the current is close to PTAT and the gm of the
* weak-inversion input pair it feeds stays near constant over temperature.
xpa na vbp vdd vdd sg13_lv_pmos w=4u l=1u                   ; copy of the vbp diode
xpb vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u                  ; the vbp diode, 10 uA at typical
xna na na vss vss sg13_lv_nmos w=40u l=0.5u ng=8            ; 0.25 uA/um keeps the pair in weak inversion at fast_hot
xnb vbp na nr vss sg13_lv_nmos w=160u l=0.5u ng=32          ; K = 4 against xna
xrc nr ns vss rppd w=0.5u l=10.4u                           ; sets 10 uA at typical
xsc ns pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2          ; cut switch, 1 mV in use, short because long nmos leak more here

* NMOS REFERENCE
xpn vbn vbp vdd vdd sg13_lv_pmos w=4u l=1u                  ; 10 uA into the vbn diode
xnn vbn vbn vss vss sg13_lv_nmos w=2u l=1u                  ; the vbn diode

* START-UP
xsu1 st pd vdd vdd sg13_lv_pmos w=0.5u l=10u                ; 1 to 2 uA pull-up, off in power-down
xsu2 st vbn vss vss sg13_lv_nmos w=2u l=1u                  ; sinks 10 uA once the core runs, so st stays low
xsu3 vbp st vss vss sg13_lv_nmos w=1u l=0.13u               ; pulls vbp down while the core is off, short for low leakage
xsu4 st pd vss vss sg13_lv_nmos w=0.5u l=1u                 ; holds the start-up off in power-down

* CASCODE REFERENCES
* The fold reference mixes a share of a sink-density Vgs, which falls with temperature and at the
* fast corner, with a PTAT current into the divider, so it stays near 0.14 V at every corner.
xpc vg vbp vdd vdd sg13_lv_pmos w=2u l=1u                   ; 5 uA
xmd vg vg vss vss sg13_lv_nmos w=5u l=0.5u                  ; at the current density of the ota sinks
xr1 vg vbnc vss rppd w=0.5u l=80u                           ; divider top, 42 kohm
xr2 vbnc vss vss rppd w=0.5u l=50u                          ; divider bottom, 26 kohm
xpi vbnc vbp vdd vdd sg13_lv_pmos w=1u l=1u                 ; 2.5 uA PTAT share
xkn vbnc vss cap_cmim w=14u l=14u                           ; 0.3 pF against booster kickback
xnc vbpc vbn cb vss sg13_lv_nmos w=1u l=1u                  ; 5 uA
xrp vdd vbpc vss rppd w=0.5u l=48u                          ; source reference, 0.14 V below vdd
xkp vdd vbpc cap_cmim w=14u l=14u                           ; 0.3 pF, referred to vdd like the top sources
xnm vbcm vbn cb vss sg13_lv_nmos w=1u l=1u                  ; 5 uA
xcb cb pdb vss vss sg13_lv_nmos w=4u l=0.13u                ; power-down cut under xnc and xnm, 3 mV in use
xpm vbcm vbcm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2         ; replica of the ota top source at its current density
xkm vdd vbcm cap_cmim w=20u l=20u                           ; 0.6 pF against the refresh charge of the cmfb

* VCMI GENERATOR
xpv va vbp vdd vdd sg13_lv_pmos w=4u l=1u                   ; 10 uA
xnv va va vr vss sg13_lv_nmos w=4u l=0.5u                   ; level-shift diode, matched to xnf
xrv vr vss vss rppd w=0.5u l=33.4u                          ; 0.20 V at typical
xnf vf va vcmi vss sg13_lv_nmos w=8u l=0.5u ng=2            ; follower, 3 to 4 kohm output
xsf vf pd vdd vdd sg13_lv_pmos w=8u l=0.5u                  ; drain switch, under 30 mV in use, stacks the follower off in power-down
xns vcmi vbn vss vss sg13_lv_nmos w=4u l=1u ng=2            ; 20 uA follower bias
xkv vcmi vss cap_cmim w=52u l=52u                           ; 4 pF decoupling, about 15 ns with the follower

* POWER-DOWN CLAMPS
xinv pdb pd vdd vss sg13g2_inv_1
xcp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.5u                ; vbp to vdd
xcn vbn pd vss vss sg13_lv_nmos w=1u l=0.5u                 ; vbn to vss
xca na pd vss vss sg13_lv_nmos w=1u l=0.5u                  ; core gate to vss
xcm vbcm pdb vdd vdd sg13_lv_pmos w=1u l=0.5u               ; vbcm to vdd
xcv va pd vss vss sg13_lv_nmos w=1u l=0.5u                  ; follower off
xco vcmi pd vss vss sg13_lv_nmos w=2u l=0.5u                ; vcmi to vss

* WIRING
xwn vbn vss cparasitic c=40f                                ; vbn runs to the ota and both comparators
xwp vbp vss cparasitic c=30f                                ; vbp runs to the ota
xwv vcmi vss cparasitic c=40f                               ; vcmi runs to both capacitor pairs
xwcb cb vss cparasitic c=3f
xwns ns vss cparasitic c=3f
.ends
