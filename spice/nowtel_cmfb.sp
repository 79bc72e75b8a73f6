.subckt nowtel_cmfb outp outn cmfb vcm vbcm ph1 ph1b ph2 ph2b vdd vss

* SENSE
xcsp outp cmfb cap_cmim w=10u l=10u              ; 152 fF, below the planned 220 fF to unload the residue
xcsn outn cmfb cap_cmim w=10u l=10u              ; matches xcsp

* REFRESH SET A, ACROSS THE SENSE IN PH1
xcap ap ba cap_cmim w=9.1u l=9.1u                ; 126 fF, 0.83 of the sense, so the common mode recovers in about 7 refreshes
xcan an ba cap_cmim w=9.1u l=9.1u                ; matches xcap
xsa1n outp ph1 ap vss sg13_lv_nmos w=2u l=0.13u  ; 37 kohm at mid-rail and slow_cold, 5 ns on 126 fF
xsa1p outp ph1b ap vdd sg13_lv_pmos w=4u l=0.13u ; twice the nmos width for equal drive
xsa2n outn ph1 an vss sg13_lv_nmos w=2u l=0.13u  ; as xsa1n
xsa2p outn ph1b an vdd sg13_lv_pmos w=4u l=0.13u ; as xsa1p
xsa3n ba ph1 cmfb vss sg13_lv_nmos w=2u l=0.13u  ; passes the cmfb level, 0.6 to 1.0 V
xsa3p ba ph1b cmfb vdd sg13_lv_pmos w=4u l=0.13u ; pmos carries the upper part of that range
xra1n ap ph2 vcm vss sg13_lv_nmos w=2u l=0.13u   ; recharge to vcm, eight time constants in a slot
xra1p ap ph2b vcm vdd sg13_lv_pmos w=4u l=0.13u  ; as xra1n
xra2n an ph2 vcm vss sg13_lv_nmos w=2u l=0.13u   ; as xra1n
xra2p an ph2b vcm vdd sg13_lv_pmos w=4u l=0.13u  ; as xra1n
xra3n ba ph2 vbcm vss sg13_lv_nmos w=2u l=0.13u  ; recharge to vbcm
xra3p ba ph2b vbcm vdd sg13_lv_pmos w=4u l=0.13u ; as xra3n

* REFRESH SET B, ACROSS THE SENSE IN PH2
xcbp bp bb cap_cmim w=9.1u l=9.1u                ; as xcap
xcbn bn bb cap_cmim w=9.1u l=9.1u                ; as xcap
xsb1n outp ph2 bp vss sg13_lv_nmos w=2u l=0.13u  ; mirror of set A with the phases swapped
xsb1p outp ph2b bp vdd sg13_lv_pmos w=4u l=0.13u ; as xsa1p
xsb2n outn ph2 bn vss sg13_lv_nmos w=2u l=0.13u  ; as xsa1n
xsb2p outn ph2b bn vdd sg13_lv_pmos w=4u l=0.13u ; as xsa1p
xsb3n bb ph2 cmfb vss sg13_lv_nmos w=2u l=0.13u  ; as xsa3n
xsb3p bb ph2b cmfb vdd sg13_lv_pmos w=4u l=0.13u ; as xsa3p
xrb1n bp ph1 vcm vss sg13_lv_nmos w=2u l=0.13u   ; as xra1n
xrb1p bp ph1b vcm vdd sg13_lv_pmos w=4u l=0.13u  ; as xra1n
xrb2n bn ph1 vcm vss sg13_lv_nmos w=2u l=0.13u   ; as xra1n
xrb2p bn ph1b vcm vdd sg13_lv_pmos w=4u l=0.13u  ; as xra1n
xrb3n bb ph1 vbcm vss sg13_lv_nmos w=2u l=0.13u  ; as xra3n
xrb3p bb ph1b vbcm vdd sg13_lv_pmos w=4u l=0.13u ; as xra3n

.ends
