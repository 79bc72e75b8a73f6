Design notes
============

Each design failure met so far, with its cause and fix. Each note names the run behind its figures
and says whether they come from the schematic or from extracted layouts; the notes of the first
landing are from the schematic, block figures from the block's own development decks at the corner
named and row figures from the whole CI run of commit d2134d1, unless the note names another run.

Comparator
----------

Kickback asymmetry
   The first comparator tripped at +219 / -193 mV at typical, a trip error of 94 mV. The
   evaluation edge pulled the signal gates, behind the mux and the 1 kohm source, down by about
   55 mV, while the reference gates sat on the stiff, decoupled ladder taps. The exponential
   characteristic of the pair turned that step into a trip shift. We now pass the taps through a
   copy of the input mux and add 50 fF on each of the four gates, which gives 0.3 mV.

Hysteresis from the output latch
   A NAND SR latch directly on the StrongARM outputs gave +/-9.5 mV of hysteresis, because the
   NAND input capacitance depends on the held state. Driving the lower NAND input instead still
   gave 2.1 mV. Inverters in front of a NOR2_2 latch, the same load on both sides, remove it within
   the 61 uV resolution of the trip search.

Slow decision at slow_cold
   The first sizing took 1.49 ns to resolve 1 mV at slow_cold against a 1.0 ns budget.
   Minimum-length devices have a threshold near 0.53 V at ss and -20 C because of the reverse
   short-channel effect, so the latch regenerated weakly at mid-rail. The latch NMOS is now
   2u/0.2u, the pairs 8u/0.4u, the clock switch 8u and the tail mirror 80u, which gives 0.94 ns.

Trip-search bench
   ``.nodeset`` did not hold the output latches at 0 in the trip search, so they came up at 1 and
   the decision-time measurement had no edge. ``.ic`` holds them. A 5 ps maximum time step cost
   1.3 s a clock; with the kickback fixed, 50 ps gives the same trip points at 0.3 to 0.5 s a clock.

Sequencer
---------

d_cosim port order
   The first co-simulation left the sequencer unclocked, with every enable unknown. d_cosim maps
   the nodes of a vector port from its top bit down, and they had been listed from bit 0. The
   decks now list every vector from its top bit.

Slots skipped in co-simulation
   Whole-macro runs at typical lost two to four slots in some conversions, which then ended early
   and were not flagged valid, while the sequencer's own bench passed. The adc_bridge in front of
   d_cosim had thresholds at 0.45 and 0.55 vdd, and gave an unknown level whenever a time point
   fell between them on a clock edge. Verilog takes 0 to x and x to 1 as two rising edges, so the
   slot counter advanced twice. Both thresholds now sit at vdd/2.

Back-to-back strobes missed
   A strobe was taken only while the sequencer was idle or in its last period, and the conversion
   started one edge later, so a strobe every twelve periods fell in period 10 and was lost. The
   strobe is now taken from period 10 on, which gives 1 MS/s, and the sequencer's bench has a
   back-to-back case.

Strobe after pd in S15 ignored
   With the logic behind the header, ``signoff sim`` of the wakeup bench at typical (drawn MDAC
   cells extracted, the rest schematic) missed pd_next_conversion_valid: the run strobed the next
   conversion four clock periods after pd fell, while the power-good detector still held the
   sequencer in reset, so the strobe was ignored and no conversion followed. The macro behaved as
   intended, since a strobe inside the wake-up time has no claim to a conversion. The run now
   strobes once the specification's wake-up limit of 1.0 us has passed.

Co-simulation runs that hang
   In the fresh-clone CI run of commit f69109c, 38 minutes in, eight of the co-simulated ngspice
   runs of convert and wakeup had stopped at 3 to 4 s of CPU, sleeping on a futex in the Icarus
   bridge, and convert at typical had exited with 'dc0: the conversion was not flagged valid'. The
   cause inside the bridge, which runs Icarus in a thread of its own, was not found. The sequencer
   is now co-simulated through Verilator (ngspice's vlnggen), whose model runs in ngspice's own
   thread, with the same single input and output vectors. ``make cosim-repeat`` ran the sequencer
   behind the hub's buffers, two conversions at typical, 50 times in a row while other simulations
   loaded all eight cores: every run completed and flagged both conversions valid, at 4.5 to 6.9 s
   of CPU a run (doc/cosim_runs.csv). Icarus was not run 50 times, so whether its bridge hangs
   again is not known.

vlnggen library name
   vlnggen names the shared library after the first source whose name ends in .v and otherwise
   writes it as a hidden file named ``.so``. The co-simulation wrapper is therefore
   benches/nowtel_sequencer_cosim.v, and the Makefile fails when the library is not there.
   Verilator's lint stops the build on the sequencer's comparisons of its 4-bit period counter with
   int parameters; benches/nowtel_sequencer_cosim.vlt waives that rule for this file only.

OTA, CMFB and bias
------------------

Plain folded cascode at 45 dB
   NMOS gm/gds in this kit is only 15 to 25 even at 1 to 2 um of length, and 1.08 V leaves about
   0.14 V for each stacked device, so a plain folded cascode reached about 45 dB. Both cascodes
   are now gain-boosted; the PMOS side uses an NMOS-input booster behind a level-shifting follower.

Wide single fingers
   Single-finger devices of 40 um carried a tenth of the expected current in the PSP model. Fingers
   are now 10 um or less, and each mirror takes the finger width of its reference diode.

Fold-sink mirror off by 18%
   The fold sinks run at a Vds of about 0.15 V while their diode sat at 0.3 V, and drain-induced
   barrier lowering moved the ratio by +/-18% over corners. A replica sink, whose cascode takes the
   averaged booster outputs, now tracks the fold node, and the 27:1 ratio holds within 3%.

PMOS booster ringing
   The PMOS-side booster loop had 27 to 35 deg of margin, because the follower pole sat near its
   crossover, and it made the transient ring and stall. A 10 uA follower and a 50 fF dominant-pole
   capacitor give 67 to 71 deg.

Fold reference at fast_hot
   A PTAT fold reference rose to 0.23 V at fast_hot, and the output gain at 0.30 V fell to 44 dB. A
   divider that mixes a sink-density Vgs with a PTAT current now holds it at 0.14 V at every corner.

Booster loops not shown in CI
   The loop bench broke only the differential and common-mode loops, while the OTA holds four
   booster loops, one of which rang with 27 to 35 deg before it was fixed. The bench cannot insert a
   source into the OTA, because signoff replaces the deck's copy of a listed cell with its own and
   later with the extraction. Each booster now reaches its cascode gate through a short rsil bar
   (about 25 ohm, a pole far above 10 GHz on the gate). A current v/R between the two ends of the
   bar is exactly a source v in series with it, and a current into the gate end is the current
   injection, so the bench runs Middlebrook's double injection with currents into inner nets only. R
   is read at the operating point from a copy of the bar in the bench. ``signoff sim`` of the loop
   bench gave 76.2, 76.9, 78.8 and 84.6 deg for the NMOS-side boosters and 64.6, 65.8, 67.4 and 64.1
   deg for the PMOS-side ones at typical, slow_cold, slow_hot and fast_hot (schematic), with
   crossovers of 24 to 30 MHz and 33 to 55 MHz. The differential margin stayed at 82.7 deg at
   typical. The injection nets are inner nets of nowtel_ota, so the extracted cell must keep the
   names bnp, gnp, bnn, gnn, bpp, gpp, bpn and gpn as labels.

Power-down leakage
   The bias and OTA leaked 4.2 uA at fast_hot, because the 160 um core NMOS saw the whole supply once
   vbp was clamped high. Long NMOS devices of this kit leak more than short ones at fast_hot (about
   50 against 8.5 nA/um). Minimum-length series cut switches, a drain switch on the vcmi follower
   and clamps on the cascode gates bring it to 0.23 uA.

Tail starved by its power-down switch
   A power-down switch at the tail's source took 40 uA from the tail mirror (230 to 191 uA). It now
   sits on the drain side.

Settling over 35 ns with the real load
   With the real caparray and comparators, settling took 40 ns at slow_cold and 36 ns at slow_hot
   with the 550 uA design. A tail of 270 uA, a 120 um input pair and smaller CMFB capacitors (152 fF
   sense, 126 fF refresh, the 0.83 ratio kept) fix it, and put the OTA at 617 uA at typical, over its
   550 uA share of the current budget.

Booster doublet at slow_hot on the extracted MDAC
   The clean-clone CI run of commit 7b8b835 gave 39.6 ns of settling at slow_hot against 35 ns, with
   the extracted OTA, CMFB and caparray. A copy of the settling bench that also saves the fold
   nodes, the booster outputs, cmfb and the summing nodes was run through ``signoff sim`` at slow_hot
   and typical on commit 50a60cd (extracted). At both corners the residue starts to move 1.5 to 2 ns
   after the amplifying phase rises, and from 6 ns on cmfb stays within 2 mV and the output common
   mode within 8 mV of their final values, so neither the drivers' edges nor the CMFB set the time.
   At slow_hot the residue crosses its final value 26 to 31 ns after the phase in three of the four
   cases, overshoots by up to 0.1% and returns with a time constant of about 5.5 ns, while gnp and
   gnn still move by 5 mV. The last exit from the 0.05% band falls on that tail, and typical shows
   the same tail at up to 0.06%. It is the doublet of the NMOS-cascode boosters. The schematic loop
   bench had put their crossovers at 24 to 30 MHz over the corners, at or below the 30 MHz at which
   the main loop crosses at slow_hot after attempt 2, so they were the slowest part of the amplifier.

   Three attempts, each with schematic and layout together. The figures of attempts 2 and 3 are from
   ``signoff sim signoff/nowtel.toml BENCH --corner slow_hot`` on extracted cells.

   - Attempt 1 (the design of commit 7b8b835): 39.6 ns, in the CI run and in the copy above.
   - Attempt 2 (commit bc2c42d): the NMOS-side boosters run at 40 uA with 4u/1u pairs and 4u/3u
     loads, the same current densities at twice the current and half the pair's gate on the fold
     node. The overshoot is gone and the residue follows the main loop alone, with a time constant
     of about 4.4 ns, which gives 35.03 ns (dzero 33.5, mid-rail 35.0, opposite start 31.6 ns). The
     loop bench gives a differential crossover of 30.2 MHz with 84.2 deg and the p-side booster
     85.1 deg at 30.6 MHz. This misses the row by 0.03 ns.
   - Attempt 3 (commit 60894d7): those boosters, and a tail of 330 uA (33 x the vbp diode) with
     fold sinks of 300 uA (30 x the replica). The output branches keep their 135 uA, so only the
     input pair gains current, at its old width and so without more load on the summing nodes.
     Settling takes 28.0 ns (full-scale case, the others 25.5 to 26.0 ns), with a differential
     crossover of 33.5 MHz and 83.2 deg. A tail below 0.02% remains, likely from the boosters,
     whose crossover (29.7 MHz) now lies a little below the main loop's.

   On attempt 3 the other corners give 25.9 ns at typical, 32.9 ns at slow_cold and 20.3 ns at
   fast_hot (figures of every corner in the layout notes). At typical and slow_cold the error still
   falls more slowly after about 18 ns (a time constant of 4 to 4.5 ns, against 2.7 to 3.5 ns in the
   first 15 ns), so a slow component remains there. The worst final value is 0.80% (opposite-start
   case at fast_hot), against 0.73% at worst in the CI run of commit 7b8b835.

   With attempt 3 the OTA draws about 720 uA at typical from its bias ratios, against 617 uA. The
   30:1 sink ratio has not been checked against the 3% tracking of the replica over corners.

Loop bench fixtures
   Bootstrapped switches hold no charge in a DC operating point, so at slow_cold they sat at
   147 kohm; the loop bench sets each bootstrap capacitor 0.88 vdd above its input with a DC fixture.
   Fixture inductors of 1e9 and 1e3 H stalled the first transient step and the operating point after
   ``reset``; the bench uses 1 H in transients and 1e7 H in AC, ``alter`` in place of ``reset``,
   linear controlled-source fixtures and rshunt=1e12.

Switched-capacitor array and timing
-----------------------------------

Settling bench decisions raced the phases
   The settling bench applied each decision 1.0 ns after the clock edge, and at slow_cold and
   slow_hot the phases came later, so in the mid-rail case pair B held 27 mV instead of 60 mV and
   ended at -0.447 V against -0.379 V. The bench's decisions now pass kit latches (sg13g2_dlhq_1)
   that the comparator strobe opens, so they reach the drivers when the comparators' own would. Each
   case's final value is checked against its ideal residue (final_error_pct, at most 1%), and a
   fourth case lets pair B amplify its reset charge with d = -1 while pair A tracks, so that B's
   bottom plates start at the DAC level opposite to the full-scale residue that it then samples.
   ``signoff sim`` of the settling bench at slow_cold (schematic) gave 27.8 ns (mid-rail case, 24.3
   ns for the full-scale step and 21.1 ns for the opposite start) and final values within 0.27% of
   ideal. At fast_hot it gave 30.1 ns (full-scale step, 20.8 ns for the opposite start) and 0.51%.

Non-overlap spread
   Feedback taken from the late phase through dlygate4sd3 cells gave 0.89 ns of non-overlap at
   fast_hot and 1.69 ns at slow_hot, a spread of 1.9 over corners. The delay now starts at the core
   node, ahead of the early-lead delay, which subtracts that delay from the non-overlap. Four
   dlygate4sd3 and a buf_1 give 1.06 to 1.93 ns. An rppd and cap_cmim delay did not help (2.12 ns at
   slow_cold).

Slow decision path
   hi and lo passed mux2 cells for the forced code, and the negative DAC controls were derived from
   the positive ones, so lo reached a_sa_neg 1.01 ns after the decision at slow_cold. Phase and
   forced code are now combined ahead of the last gate, hi and lo enter that gate directly, and
   each DAC function has its own inv_2 and buf_2. The worst case is 0.59 ns.

Comparator strobe on the early phase
   The strobe was the NOR of the two early phases, so it rose with the edge that opens the sampling
   pair's top plates, only 50 to 74 ps after the top-plate control passed its threshold at fast_hot.
   The comparators' kickback could then reach the held charge through a switch that was still partly
   on, and in the first landing the held values differed from the OTA output by up to 11 mV at
   fast_hot, depending on the decisions around them. The strobe is now the NOR of the late phases.
   In the characterisation runs of the convert bench at commit d807590 (schematic) it crosses vdd/2
   389 ps after the top-plate control has fallen to 10% of vdd at fast_hot and 634 ps after it at
   slow_cold, and the comparators' outputs settle 0.62 and 0.75 ns before the amplifying phase
   rises. The slowest DAC path after the latch is 0.59 ns, so the DAC switches follow the amplifying
   phase well within the 2 ns that the settling budget allows.

Output moving before the strobe
   The held charge is now safe, but the OTA output still moves between the opening of the top plates
   and the strobe, so the comparators see up to 0.82 mV (fast_hot) and 0.71 mV (slow_cold) away from
   what the next pair holds in the characterisation, and up to 1.53 mV in the whole macro at
   slow_cold. This is over the 0.25 mV that the plan asks. Two other strobes were tried in a
   development deck of the first two episodes of the characterisation. Two buffers after the early
   phase gave 0.23 mV at fast_hot but 2.2 mV at slow_cold, where the buffers put the strobe close to
   the late edge. A strobe gated by both top-plate controls in the drivers gave 0.24 mV at fast_hot
   and 2.0 mV at slow_cold, 353 ps after the top plates opened. The output at slow_cold thus carries
   a transient of about 2 mV right after the top plates open, likely their charge injection seen
   through the closed loop, and no strobe inside the non-overlap meets 0.25 mV there. The late-phase
   strobe, the best of the three over both corners, is kept. The model takes the held value at the
   opening of the top plates (see Model), so the gap moves only the decisions, which the redundancy
   absorbs.

CMFB release before the strobe
   A copy of the characterisation deck with a zero-volt source in every branch of outp and outn
   (OTA, CMFB, capacitor array, each comparator), extracted MDAC of commit dfe8122, first three
   episodes at typical and fast_hot, showed where the output's movement between the opening of the
   top plates and the strobe comes from. In that window the CMFB gives up a differential charge that
   follows the residue (0.63 fC at 0.36 V, typical), while the comparators take less than 0.1 fC.
   The CMFB's refresh sets let go one gate after the late phase falls, about 200 ps ahead of the
   strobe. A delay of both CMFB phases by a dlygate4sd3 after an inv_4, so that the sets let go
   after the strobe, was tried on the whole characterisation deck: the movement went from 0.456 to
   0.114 mV at typical, 0.226 to 0.199 mV at fast_hot and 0.391 to 0.216 mV at slow_cold. The
   change is not in the design yet, since the convert bench has not been run with it, and the strobe
   delay, read from crossings across 100 to 290 ps time steps, moved by -115 to +32 ps at slow_cold,
   which a finer run must settle first. This is the second attempt at held_before_strobe.

Input step through the drawn input tracks
   In the convert runs the next conversion's input changes at the start of S20 of the conversion
   before, as pair A's top plates open at the end of S19 with its bottom plates still on the
   residue. The extracted caparray couples inp into outp by 9.9 fF but inn into outn by only
   0.08 fF, since the inp track runs beside the outp track. Read again from the waveforms of the CI
   run of commit dfe8122 through the bench's own code, without those slots the movement is 0.218,
   0.249 and 0.246 mV at fast_hot, typical and slow_hot against 0.632, 0.304 and 0.446 mV, and the
   held error 0.315, 0.312 and 0.278 mV against 0.432, 0.537 and 0.543 mV. The inputs need tracks
   of their own between quiet tracks in the drawn array, and a_top and b_top couple unequally too
   (b_top 0.98 fF into cf_an against 0.09 fF into cf_ap). Not redrawn yet.

Third attempt at the held figures, not in the design
   Both fixes above were built together on a branch: the CMFB phases delayed by a dlygate4sd3 after
   an inv_4, and the array's channel redrawn with outp and outn each beside vss, inp and inn on
   either side of vdd and b_top beside vcmi. The redrawn array passed DRC, LVS and pair_gain
   (0.258%) with its planted fault caught, and its extraction couples inp into outp by 0.089 fF
   instead of 9.9 fF and b_top into cf_an by 0.10 fF instead of 0.98 fF, while outp and outn each
   gained about 55 fF to vss. Fine-step copies of the characterisation deck at slow_cold put the
   strobe 763 ps after the top-plate opening with the delay and 758 ps without it. ``signoff sim``
   of convert with both fixes (extracted MDAC) gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Held error (mV)
        - Movement before the strobe (mV)
        - Code error, model error (LSB)
      * - fast_hot
        - 0.532
        - 0.135
        - 0.80, 0.31
      * - slow_hot
        - 0.164
        - 0.154
        - 0.80, 0.19
      * - typical
        - run1 stopped
        -
        -

   At typical run1 stopped with a too small time step near the pd release under the trapezoidal
   rule, gear and the damped rule, 86 to 103 ns into the run, so the bench gave no figure, and
   slow_cold was not run. At fast_hot every held error over 0.25 mV belongs to pair B and follows
   the high comparator's output within 0.05 mV, which the characterisation deck leaves out because
   its decisions come from sources set 36 ns ahead. A copy of the deck that passes each decision
   through a latch opened on the phase generator's latch node, as the settling deck does, put the
   same convert waveforms within 0.186 mV. With the redrawn array the characterisation deck at
   slow_cold still moves 0.422 mV before the strobe, -0.86 mV per volt of residue, from the
   top-plate control's 250 ps fall, which is not traced further. The changes stay out of the design
   until convert completes at every corner with them.

Tolerances of the characterisation
   The characterisation deck of the convert run at fast_hot (commit ef7a938, extracted) was run
   again with reltol=1e-4 and xmu=0.5, the undamped trapezoidal rule, in 2049 s of CPU against
   823 s. Pair A's gains and levels moved by less than 0.3 mV, pair B's levels by about 2.3 mV
   together with its poorly fixed memory term, and the worst held error of the fit from 0.174 to
   0.168 mV. Through the model with the same trip points, the raw codes of the eight DC inputs
   moved by at most one count, 0.06 LSB, where a tenth of model_agreement's margin is 0.18 LSB, so
   the CI settings stand for that row.

Tolerances of the held figures
   The characterisation deck at fast_hot (commit ce4060e, extracted MDAC of commit e7272db) was run
   with the CI options and with reltol=1e-4 undamped, each once beside other runs. The movement of
   the output before the strobe went from 0.226 to 0.157 mV and the worst held error of the fit
   from 0.063 to 0.035 mV, while the strobe came 417 and 430 ps after the top-plate opening. The
   model codes of the eight DC inputs, recomputed against the conversions of the CI run of
   e7272db, moved by at most one raw count and model_error stayed at 0.19 LSB. The CI options
   therefore stand for model_agreement but not for held_value and held_before_strobe, whose
   figure moved by about three times its margin. A likely reason is that 0.2 mV on the 1 pF pair is
   about 0.2 fC, below the charge error that the truncation test allows with chgtol at its default
   of 10 fC. The runs took 1039 and 2178 s of CPU.

Settling at the crossed corners
   ``make crossed`` on commit 50a60cd with this revision's benches (extracted MDAC, nominal
   mismatch) ran loop, startup, comparator and settling at the six crossings, and every run
   completed. Settling took 36.7 ns at ss, 110 C and 1.08 V with bcs passives, against 35 ns, the
   same miss as at slow_hot. After the OTA's faster NMOS-side boosters and 330 uA tail, ``make
   crossed`` again gave every run completed and every figure within its row: settling at most
   30.4 ns (ss, -20 C, 1.08 V) with final values within 0.89%, phase margins of at least 82.1 deg
   (differential), 70.4 deg (common mode) and 65.6 deg (boosters), start-up within 0.27 us and
   decisions within 0.95 ns (doc/crossed.md).

Tolerances of the settling figures
   ``signoff sim`` of the settling bench at fast_hot with reltol=1e-4 and the trapezoidal rule
   undamped (no xmu) gave 29.94 ns against 30.15 ns with the CI options (reltol=1e-3, xtrtol=7,
   xmu=0.49), and a worst final value 0.62% from ideal against 0.51% (the opposite-start case moved
   most, from 0.48% to 0.62%). The settling figure moves by less than a tenth of its 4.9 ns margin.
   The final-value figure moves by about a quarter of its margin, so the CI options are not enough
   for it. The run took 752 s of CPU against 371 s. The characterisation was not run under the
   tighter options.

   The same comparison on the OTA of commit e7272db (``signoff sim`` of settling at fast_hot on
   commit ce4060e, extracted MDAC) gave 20.108 ns and 0.790% with reltol=1e-4 undamped, and
   20.158 ns and 0.803% with reltol=1e-3 undamped, against 20.259 ns and 0.800% with the CI options
   in the clean-clone CI run of e7272db. Both figures now move by less than a tenth of their
   margins (1.47 ns and 0.020%), so the CI options stand for the settling rows. The tight run took
   998 s of CPU and the undamped one 589 s, both beside other runs.

Gate-oxide stress in the bootstrapped switch
   Node x was pulled only to vdd - Vth, which would put about 1.67 V across the gate oxide of the
   charging PMOS. A second NMOS, gated by the lifted gate, now holds x at the bottom plate, so no
   oxide sees more than vdd.

Operating point with a closed bootstrapped switch
   The lifted gate and the capacitor top have no DC solution, and the operating point returned NaN.
   Benches take the operating point in the sequencer's reset state with clk low, which gives every
   plate a DC path.

Operating point at slow_cold with the phase generator
   Gmin and source stepping failed for some netlists of the same design at slow_cold. rshunt=1e12
   fixed it in the block benches; the gmin, gminsteps and srcsteps options did not.

Time step too small in the whole macro at slow_cold
   A CI run ended SIGNOFF FAIL, and only the tail of its output could be read. Rerun alone at
   slow_cold, the wake-up run with conversions 1, 2 and 3 us after release stopped with 'Timestep
   too small' at 1.251 us, the start of slot S2 of its first conversion, where the phase generator,
   the top-plate switches and the comparator clock all switch together. The same deck had also
   needed the transient fallback for its operating point (gmin and source stepping failed). Both
   point at nodes held only by capacitors and off switches, such as the floating plates of the
   array. With rshunt=1e12 in the options of every bench, a copy of the failing deck ran past 1.3 us
   and found its operating point by gmin stepping. Copies with gear integration or a 0.5 ns maximum
   step also ran past 1.3 us, so the failure depends on the sequence of time steps as well; rshunt
   was kept because it also mends the operating point. A shunt of 1 Tohm draws at most about 1.3 pA
   a node, a few nA over all the macro's nodes, three orders below the power-down current. With it,
   ``signoff sim`` of the wakeup bench at slow_cold gave 0.5 us, stale_valid 0 and next_valid 1.

References held during the supply ramp
   The CI run of commit f817f48 (rshunt), stopped part-way on a clean clone, had stopped the active
   bench at slow_cold with 'Timestep too small' at 12 ns, 'trouble with node vcm', while vdd was
   still ramping (0.65 V); a copy with gear integration stopped at the same point on node refp. The
   benches held refp, refn and vcm at their full values from time zero. With vdd near 0 that
   forward-biases the drain junctions of the PMOS switches on those nets, an exponential load on the
   10 ohm, 1 nF source nodes; this is the likely cause, not isolated by a run. The hub's sources now
   come up with its supply over the same 20 ns ramp, and a copy of the failing deck then ran past
   400 ns. The macro's behaviour with references present before its supply is not simulated.

Trapezoidal ringing at a clock edge
   With rshunt and the ramped sources, the wake-up run at slow_cold stopped again at 1.25135 us, the
   same instant as before, where the clock edge reaches the comparator clock and the early phase. In
   a copy of the first failing run with every node saved, several logic nodes held at a rail
   alternate in sign from step to step before that instant, the ringing of the trapezoidal rule. The
   options now also set xmu=0.49, a slight damping of the trapezoidal rule. Copies of both failing
   decks then ran past the failure points: the wake-up run to 1.35 us and the active run to 400 ns,
   each at slow_cold. Gear integration also passed the active point, but ran slower.

Stops at edges of the co-simulated sequencer
   The CI run of commit c146922 (xmu=0.49), stopped part-way on a clean clone, had stopped the
   wake-up bench at slow_hot with 'Timestep too small' at 168.9 ns, 1.1 ns after pd fell, in all
   five of its runs, which share that start. A copy of the deck with gear integration, with a 0.5 ns
   maximum step, or with xmu=0.45 each ran past 250 ns. Each such stop so far fell on an edge that
   reaches the co-simulated sequencer and left 'cause unrecorded', and each was passed by any change
   of integration. The command benches now run a deck that stops with a too small time step again
   with gear integration, then with xmu=0.45, each run with its own deck and log, and take the
   figures from the first run that completes; a deck that stops in all three fails the bench. Deck
   benches, which signoff runs itself, have no such second run. In the CI run of commit b5b7f0e the
   five wake-up runs at slow_hot completed with gear and the bench printed 0.5 us, but signoff took
   the note that the bench wrote to stderr for each second run as a failure of the bench. The
   benches now print the number of runs that needed a fallback as the figure fallback_runs and write
   nothing to stderr. This works round the symptom. The bridges were the first suspect, but the
   cause was later found in the charge floor of the truncation test (Charge tolerance and latch
   decisions).

Active deck stops on refp
   In the clean-clone CI run of commit 7b8b835 the active deck stopped at slow_cold with 'Timestep
   too small' at 1.503 us on node refp, inside its conversion, so no code was read there. After the
   OTA's 330 uA tail (commit 60894d7) the same deck stopped at typical too, at 585 ns on refp. Deck
   benches have no second run with another integration, so the active deck now uses gear
   integration at every corner; its figures are an average current and a code, not a settled
   value. ``signoff sim`` (extracted MDAC) then gave 0.504 mA and 0.2 LSB at slow_cold on the
   earlier OTA, and 0.851 mA (typical), 0.568 mA (slow_cold) and 0.2 LSB at typical, slow_cold and
   fast_hot after the OTA change, each run about 25 minutes of CPU. The cause of the stops on refp
   is not found; the clean-clone CI run of commit dfe8122 read the same codes.

Charge tolerance and latch decisions
   The three stops below come from one cause. ngspice's truncation-error test takes its charge
   floor from chgtol, 1e-14 C by default, which is more than the whole charge swing of a logic or
   latch node (a few fC). The test therefore never limits the step on those nodes, and the
   trapezoidal rule crosses a latch decision in one or a few steps of 0.1 to 1 ns. The step after
   it failed to converge at every size down to 1.25e-21 s. The node that ngspice then names says
   little: refp is the first node in its order that no voltage source holds, so a solution that
   fails everywhere is reported on refp, and the other stops named no node at all. With
   chgtol=1e-16, which puts the floor below those charges, each copy below passed its stop under
   the trapezoidal rule. The copies are the decks of
   the clean-clone CI run of commit e7272db (extracted OTA, CMFB and capacitor array, the rest
   schematic), each run alone. The co-simulation bridges, suspected earlier, play no part: at the
   typical stop no input of the sequencer's bridges changes.

   The fix costs CPU, because every logic edge is now followed. The whole run0 deck of convert at
   slow_hot (4.7 us) completed under the trapezoidal rule in 4128 s of CPU (44810 time points,
   11794 of them rejected), against 342 s to the stop and 2085 s for the gear run in CI, and
   1633 s for run1, which completes there without the fix. Its four conversions give the same raw
   codes as the CI gear run, and their residues agree within 0.4 mV over the first five positions.
   The wake-up run with pd in S15 at typical completed in 2499 s, against 1108 s for its three runs
   in CI (trapezoidal and gear to their stops, then xmu=0.45), with the same 13 decisions and
   residues within 0.06 mV over the first seven positions. The same run at slow_cold completed in
   2393 s, against 1387 s for its trapezoidal and gear runs in CI. There its residues leave the
   gear run's by 0.04 mV after the second amplification and the gap doubles at every position, so
   the decisions differ from the ninth on, but the raw code is the same. chgtol=3e-16 also passed
   the typical and slow_hot stops, with 7 to 20% less CPU in the short copies, and was not run at
   slow_cold, so 1e-16 would be the setting, as a margin below the 1e-15 that still left a false state at
   typical.

   The decks keep the default chgtol with the gear and damped fallbacks. At 1.7 to 2.5 times the
   CPU of every convert and wake-up run, the tighter floor would add 30 to 40 minutes to a CI run
   of 101 minutes and pass its 120-minute landing limit, while the fallbacks cost one run at
   slow_hot and the short stops in the ramps.

Wake-up stop at typical
   Both wake-up runs stopped at 80.5 ns, before the first clock edge at 83.3 ns. The power-on
   reset ends there, no source edge limits the step, and ngspice ran at its 1 ns maximum step. In
   the single step ending at 80.5 ns run rose, the power-good detector's comparator decided and
   Xg1's output went to 1.18 V with its clock clkc at 0, a state that the flip-flop cannot reach.
   A copy with a 20 ps maximum step has g1 rising at 83.73 ns on the clock edge. With chgtol=1e-15
   the copy passed but g1 still rose early (80.68 ns); with 1e-16 it rose at 83.74 ns and the copy
   ran to 250 ns in 106 s of CPU. Up to 80 ns the unfixed run and the 20 ps copy agree within
   35 mV on run and 0.2 mV on porc. The CI run's gear copy had stopped at 79.4 ns.

Wake-up stop at slow_cold on refp
   Both runs stopped at 209.2 ns, 0.7 ns after the clock fell and the detector's comparator was
   strobed. Through its decision the steps grew from 50 to 150 ps while Xg1's master latch was
   still switching (one of its nodes at 0.51 V). The last accepted state agrees with the fixed copy
   within 75 mV, so the failure lies in the step that followed. With chgtol=1e-16 the steps stay
   at 15 to 25 ps, good crosses mid-rail within 10 ps of the unfixed run, refp, refn and vcm differ
   by less than 0.1 uV and vcmi by 0.3 mV up to the stop, and the copy ran to 260 ns in 102 s of
   CPU.

Convert stop at slow_hot
   Run0 stopped at 1.12707 us, 2 ns after the clock edge that ends S10 of its first conversion,
   while both comparators were half way through their evaluation (cmpclk at 0.76 V), ph1 had
   fallen and pair A's summing and DAC switches were opening. Steps there were 70 to 170 ps, and
   six phase-generator nodes (ph1e among them) alternated in sign by 6 to 15 mV from step to step,
   the trapezoidal rule's undamped mode. The OSDI warnings of resistors exceeding vmax are printed
   only during the failing iterations and come from the OTA, bias, ladder and header resistors
   alike, so the whole Newton iterate diverged there rather than one extracted resistor. With
   chgtol=1e-16 the median step in the last nanosecond is 18 ps, no node rings, and the copy
   passed to 1.14 us in 750 s of CPU, against 332 s for the unfixed run to its stop. res0 at
   1.1235 us is -0.398807 V unfixed, -0.398821 V fixed and -0.398810 V under gear, and every clock
   and phase edge before the stop moves by less than 0.1 ns.

Mid-rail transmission gates
   Gates of 1u/2u gave 72 kohm at slow_cold. 2u/4u gives 28 kohm, a 15 ns time constant on Cf,
   within the 417 ns of a Vfix sample.

Logic leakage in power-down
   Phase generator and drivers leaked 1.87 uA at fast_hot, over the 1.0 uA that the plan gives all
   the macro's logic, and the sequencer's 108 cells came on top (4.61 uA in all). The phase
   generator, the drivers and the sequencer now sit on vddl behind nowtel_header. The last gate of
   every switch control is an isolation gate on vdd, a NOR with iso for NMOS and bootstrapped
   switches and a NAND with isob for PMOS switches, so the PMOS gate lines are held at vdd while
   vddl is down and no vdd net reaches a vddl drain. ``signoff sim`` of the powerdown bench at
   fast_hot, with the weight table powered and holding a checkerboard, gives 2.77 uA and vddl at
   74 uV, in 2035 s of CPU.

Logic rail and weight table
---------------------------

Slow fall of vddl
   With the header open, vddl falls only by the leakage of the logic behind it, a time constant of
   microseconds on 20 pF, and would settle where that leakage meets the header's own. An NMOS clamp
   driven with the header gate now empties the rail in about 100 ns.

Reset that tears a commit
   pd itself cannot assert lrst. A commit that starts at the edge after pd rises is allowed, because
   pd was low at the edge before, and an lrst that followed pd would reset the working table while
   the strobe is writing it. pd is registered twice, iso and lrst follow the second register, and
   the strobe of a few nanoseconds ends long before. The release follows pd at once, and iso and lrst fall
   two edges after the detector sees vddl above 90%.

Cost of the logic rail in simulation
   The active bench at typical took 2401 s of CPU against about 20 minutes before, with the same two
   conversions (0.745 mA, codes within 0.8 LSB), and the powerdown bench took 2035 s for 0.85 us with
   the 1.8k devices of the table beside the macro. A likely cause, not yet shown by a run, is that
   the logic cells now share vddl, a node of the matrix, where they shared the vdd source before.

Operating point in power-down
   The powerdown bench started from an operating point with pd high. In the clean-clone CI run of
   commit 7b8b835 it was stopped at that operating point by its time limit, and ``signoff sim`` at
   fast_hot of a copy with both pd registers set by .ic was still in gmin stepping after 10 minutes
   when it was stopped. The operating point holds some 3500 devices with vddl down, every switch
   open and the table's latches bistable. The bench now starts from rest (uic) and ramps vdd with
   pd high, so the first two clock edges register pd as in use. The weight table, which stays up
   through a real power-down, sits on a source of its own at full supply from the start with its
   pattern set by .ic, and its current is added. Over a 20 ns ramp the run stopped near 14 ns with
   a too small time step on refp at fast_hot: on the trapezoidal rule with the earlier OTA, and with
   gear and with xmu=0.45 after the OTA's 330 uA tail, also with the references delayed behind the
   supply. Over a 100 ns ramp of supplies and references it completes with gear.

   The current falls slowly after the header opens, from 3.08 uA over periods four to six to
   2.87 uA over periods ten and eleven (copies of the deck at fast_hot, extracted MDAC), and the
   earlier OTA gives 3.10 and 2.86 uA in the same windows; an operating point of the OTA and bias
   alone in power-down moves from 0.223 to 0.237 uA with the new tail. So the measured window now
   lies from the tenth period on, in a 1 us run, and the figure still errs high. ``signoff sim``
   of the bench at fast_hot gives 2.87 uA, of which the table draws 0.70 uA, with vddl at 65 uV.

Unpowered array from a port named like a parameter
   In the powerdown deck the array sat on a node named ``{vdd}``, charged only through the initial
   conditions, while the deck's ``vdd`` source fed the macro alone. ngspice took the port vdd, near
   the end of the array's 332 ports, for the expression {vdd} because the deck defines a parameter
   vdd. A copy with the supply node renamed, or with the supplies moved to the front of the port
   list, powered the array. nowtel_retention now takes vddl, vdd and vss first. The unpowered run
   had given 2.08 uA against 2.77 uA now. A deck of the array alone at fast_hot,
   with its clock still and vddl at 0, draws 0.47 uA from vdd, control logic included.

Retention bench
   The bench makes five runs, three at a time. One ramps the supply with the commit request and
   the data high (the valid bit must stay clear), writes the pattern and its inverse, and takes
   the array through a whole power-down with the request and the data high while vddl returns.
   One steps pd across the commit edge at 17 offsets from -1 to +1 ns, 50 ps apart within 250 ps of
   the edge and 250 ps apart beyond, after its own supply ramp. Three start from an operating point
   in power-down with the pattern held and release pd with the sequencer's gate netlist behind the
   header in the random, all-0 and all-1 states, and read the table after iso falls. The figures
   below come from ``signoff sim`` of the bench on the schematic at commit 70990ca, one corner at a
   time, with the machine shared with other work. CPU is ngspice's own, summed over the five runs.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Bit errors
        - vddl in power-down (mV)
        - CPU (s)
        - Wall (s)
      * - typical
        - 0
        - 0.043
        - 1325 (pd steps 507, write and power-down 223, starts 176 to 234)
        - 510
      * - slow_cold
        - 0
        - 1.212
        - 1823 (pd steps 550, write and power-down 218, starts 193 to 437)
        - 679
      * - fast_hot
        - 1 (valid bit after the supply ramp)
        - 0.094
        - 1402 (pd steps 558, write and power-down 225, starts 199 to 212)
        - 562
      * - slow_hot
        - not run
        -
        -
        -

   The bench needs 22 to 30 CPU-minutes a corner, against the 8 that its share in the CI budget
   allows, so it is not in signoff/nowtel.toml yet. Added to the CI run it would bring the run,
   101 minutes for commit e7272db, to about 114 minutes, too close to the landing limit.

Valid bit set after the supply ramp at fast_hot
   In the supply-ramp run at fast_hot iso fell at 0.84 periods, as the power-on reset ended and
   before any clock edge, and rose again just after the edge at one period. The commit request,
   high through the ramp until 1.5 periods, committed at that edge and the valid bit was set at
   1.04 periods. The table was written again afterwards, so only the valid bit counts as an error.
   With the clock low, g2 should hold its reset state when run rises, so this looks like the
   artefact that set g1 and g2 without a clock edge at slow_cold (Long steps in the runs without
   the sequencer), but the run saved neither g2 nor clkc and the cause is not traced. If it is real, the table can be marked valid
   with whatever the working table side drives at power-up, which is the case that iso exists to
   block.

   The first version took 2108 s of CPU at typical, in runs of its own code outside signoff: 384 to
   414 s for each start run, 587 s for the pd steps, 267 s for the write and power-down run and 65 s
   for the supply ramp. Half of each start run went into its operating point, 4593 time points of
   the pd steps came from a 1 ns largest step over 2.5 us, and each start run held a 0.25 ns step
   over 333 ns. Now the runs without the sequencer start from a supply ramp instead of an operating
   point, the supply-ramp run and the write run are one, and the start runs open 5 ns before the
   release and end 2.7 periods after it, where iso has fallen, with gear integration.

Operating point with initial conditions
   A start run needed 451 iterations in its operating point, which took about as long as its
   transient. A plain operating point of the same deck without the .ic lines took 586 iterations in
   30 s. For every node under .ic ngspice clears its matrix row at each iteration by a scan over all
   12,900 equations, so the cost grows with the count of .ic nodes. The array had two a bit. Now
   each latch gets one node and vddl is held at 0, which also cut the iterations to 307. Starting
   from rest instead (uic) left the power-on reset's capacitor and the valid cell near 0 V in the
   first picosecond, because the kit's capacitors do not take the node values, and the reset then
   cleared the valid bit, so that was dropped.

Long steps in the runs without the sequencer
   With a 5 ns largest step, the supply-ramp runs stopped with a too small time step at 5.1 ns, on
   node clk, under the trapezoidal rule and gear integration alike. The supply is now drawn with a
   corner every 0.5 ns over its 20 ns ramp, and every corner is a breakpoint that keeps the step
   short through the ramp. With that ramp the runs completed at typical with a 5 ns step (1060 s
   of CPU for the whole bench, no bit error). At slow_cold the same runs read the valid bit set at
   1.27 periods, as the power-on reset fell with iso asserted, and a 2 ns step then let iso fall
   0.29 periods after the release from power-down, before any clock edge, so the request wrote the
   table while vddl returned (92 bit errors). Copies of the first 11.3 periods at slow_cold that
   saved the detector's nodes showed g1 and g2 set without an edge on clkc under gear integration
   at a 2 ns step, and no such change under the trapezoidal rule at 1 ns or 2 ns. We take both
   events as artefacts of the long steps, since the nodes that moved have no path to do so
   between clock edges, but that is not proven. pd falls on the clock's falling edge in that run,
   so a race of run against clk at the gate of clkc is not ruled out either. These runs are back
   at the 1 ns step that the bench had before.

Header turn-on at a long step
   With gear integration and a 1 ns largest step, the all-0 and all-1 start runs stopped on a too
   small time step 2.7 and 3.3 ns after the release, under each fallback too, while the random
   start passed. The pd
   source now has a corner every 0.25 ns for 20 ns after the release. Each restarts the integration
   at first order with a short step while vddl ramps, and the largest step is 2 ns elsewhere.

Power-on reset at slow_cold
   After the supply ramp the power-on reset ends about 110 ns into the run at slow_cold, against
   about 70 ns at fast_hot, so iso falls at the third clock edge instead of the second. The pd-step
   run wrote its first table at the third edge, which iso still blocked at slow_cold, and its first
   read counted 70 bits against a table that was never written. That write now comes at the fourth
   edge and the steps follow one period later.

Supply ramps with the header
   The powerdown deck with the header stopped with 'Timestep too small' at 6.5 ns of its 20 ns
   supply ramp at fast_hot, and a retention deck with the sequencer stopped at 17 ns of the ramp at
   typical (gear integration stopped there too). A copy of the retention deck limited to 60 ns, so
   with a finer maximum step, passed the same point. The powerdown and active decks now start from an
   operating point in power-down. The retention bench's ramp run, which holds no sequencer, passed
   its ramp at typical with the default step.

Drawn MDAC
----------

The figures in this section are from extracted layouts, from ``signoff sim`` of the named bench at
the named corner, unless a note says otherwise.

Buried layer of ntap1 in a merged well
   The kit's ntap1 draws its own nBuLay, and the DRC deck also generates nBuLay 1 um inside every
   wide NWell. Where a tap sat near the edge of the well drawn over a row of PMOS, the two shapes
   merged into a 0.85 um step and broke NBL.a. Every ntap1 now has at least 1.3 um of NWell on
   each side, so its buried layer lies inside the generated one.

Doubled shapes of the PMOS PCell
   The PMOS PCell draws some poly fingers and strips twice. The script took the first ng poly
   boxes as the fingers, so in the input pair each gate contact moved to the next finger and LVS
   found inp shorted to inn. Shapes are now made distinct before they are counted.

Taps too far from wide devices
   A 61 um fold-sink pair and 37 to 39 um PMOS devices broke LU.a and LU.b, which want every
   active within 20 um of a tap. Such devices are drawn as parallel parts of 20 um or less with a
   tap between them, which LVS merges back into the schematic's device.

Common-mode error from the wiring channel
   With the Metal4 tracks at 0.6 um pitch, the first extracted nowtel_cmfb coupled 16 fF between
   neighbouring tracks (cmfb to ba, an to ba) and, in the cmfb bench at typical, held the output
   common mode 7.0 mV off before a 50 mV step and 12.6 mV off after it (schematic: 0.8 and 0.7 mV).
   The tracks are now at 1.2 um pitch, and the phase lines sit at the channel's edges behind a
   supply track. That leaves 1.4 and 6.3 mV, and the settling to 1 mV takes 1000 ns (schematic:
   1166 ns). The cause of the remaining error is not traced yet.

Pair gain moved by the wiring
   The first extracted caparray gave (Cs + Cf)/Cf from 2.016 to 2.055 at typical in the caparray
   bench. Each column's top-plate lane ran beside its Cf lane (15 fF), and long stubs of the lower
   row ran beside summing-node stubs across the whole channel (8 fF from sump to csb_an). A dummy
   lane now separates the top-plate lane from the bottom-plate ones, and the summing and plate
   tracks sit at the channel's edges beside quiet tracks, which gives 2.001 to 2.005.

Operating point of the caparray bench
   With eight arrays in one deck, the operating point at slow_cold failed gmin and source
   stepping, and the transient start left some switches half on: the schematic gave a gain of
   1.9965 and the extraction 2.06. The deck now sets rshunt=1e12, and both converge.

Fold-node capacitance of the drawn OTA
   The first drawn OTA carried 160 fF of wiring on each fold node against the schematic's 8 fF
   estimate, since the fold tracks ran across the whole 300 um cell beside the vbl and foldn
   tracks, and the pairs' Metal2 bars lay 0.21 um apart. With all three cells extracted, settling
   at slow_cold took 35.9 ns against 35 (27.5 ns on the schematic). The input and booster pairs
   now sit above the fold sinks, the fold tracks lie at the channel's edge with a free track beside
   each, and the bars are 1.2 um apart. That leaves 93 and 98 fF, much of it likely between the
   sinks' own drain and source strips, and settling at slow_cold takes 34.9 ns.
   The drain stubs of each pair were then moved apart, with the source stub between them, which
   cut the coupling between foldp and foldn from 13.5 to 9.6 fF (extraction of commit 06713e0).
   Differential signals see that coupling twice, but settling at slow_cold stays at 32.9 ns and
   the loop's unity-gain frequency moves by less than 0.1%. Any further gain must come from the
   37 to 41 fF to vss and the 16 fF to vbl, most of it inside the sink pairs.

Booster loads cut off from their taps
   The four rsil bars were first drawn inside the booster groups of the OTA's lower row, between
   the last device and the group's tap. That moved the tap 4.8 um further out, and two booster
   loads broke LU.b (more than 20 um of N+ active from a PWell tie). Each group now ends with its
   tap as before, and the bars follow it with a tap of their own.

OTA bandwidth at slow_hot
   With 1.6 pF on each output, the OTA's unity-gain frequency is 119 MHz at slow_hot (117 MHz from
   the schematic), below the 123 MHz that the settling budget's 3.0 ns time constant implies at a
   feedback factor of 0.43. The settling bench, which holds the real loads, is the judge of this.

Model
-----

Stage fitted to the residues it was compared with
   The uncalibrated model of the convert bench took each pair's gain and DAC levels from a linear
   fit to the residues of the very conversions it was then compared with, which left up to 8 mV at
   typical and missed the codes by 9.1 LSB at fast_hot. The model now takes its stage from its own
   deck (benches/characterise.py): the MDAC with its drivers, the phase generator, the bias and both
   comparators as load, driven by bench enables at 12 MHz and started awake from an operating point.
   Eight episodes of an input sample and six amplifications with forced decisions (pair A through
   the forced-code path, pair B through hi and lo) cover every pair, decision and decision before,
   with 7 to 9 levels for each pair and decision. The held value is the OTA output when the sampling
   pair's top-plate control has fallen to 10% of vdd. Each pair's law is a cubic for each decision,
   which holds the gain, the DAC level and the bend of the OTA's gain, a shift for each decision
   before, and one memory term of the held value before. The trip points still come from the trip
   search.

Slow tail of the step before
   With the held value read 20 ps before the strobe and no memory term, the laws left up to 1.56 mV
   (0.53 mV rms) at fast_hot. The residue at the end of a slot still carries part of the step before
   it at fast_hot, where the booster doublet sets the settling time, and the memory term brought
   this to 0.40 mV. Read at the opening of the top plates, the fit leaves 0.38 mV (0.14 mV rms) at
   fast_hot and 0.18 mV (0.07 mV rms) at slow_cold (characterisation of the convert runs at commit
   d807590, schematic). The memory coefficient is poorly fixed for pair B, whose held value before
   is nearly a linear mix of its held value and decision before, but a prediction along a conversion
   is not affected.

Time limits of shared cores
   In the clean-clone CI run of commit 7b8b835, which starts every run at once, the powerdown run
   reached its 60-minute limit of wall time while it shared the cores with about 30 others, and was
   stopped at its operating point. signoff's limits count wall time, so the heavy benches now allow
   110 minutes, settling 90 and loop 60.

Characterisation deck on the drivers' old ports
   The clean-clone CI run of commit 7b8b835 stopped the characterisation deck at every corner at its
   netlist ("Too few parameters for subcircuit type nowtel_switch_drivers"): the drivers gained
   their isolation and rail ports (iso, isob, vddl) in the same revision as the deck, and each was
   tested on its own. The deck now ties iso low and isob and vddl to vdd, as the settling bench
   does, since neither holds the header.

Model agreement
   ``signoff sim`` of the convert bench at slow_cold on commit d807590 (schematic, 65 minutes of CPU
   with one worker) gave model_agreement 0.438 LSB and code_error_lsb 0.56 LSB, with the held value
   then read 20 ps before the strobe. The same run's waveforms, read again with the code of commit
   2ea61b8 (held value at the opening of the top plates), give 0.188 LSB, and the held values that
   each next residue implies through the characterised stage differ from the OTA output at the
   opening of the top plates by at most 0.36 mV over the eight inputs (0.25 mV or less except after
   d = -1 followed by d = +1). The whole bench was not run again at slow_cold, and it was not run at
   typical, slow_hot or fast_hot with the new model; a fast_hot run on commit d807590 was stopped in
   its first conversion group, which needed the gear fallback.

Characterisation operating point at slow_cold
   In the clean-clone CI run of commit dfe8122, the first with the OTA's faster boosters and 330 uA
   tail in convert, the characterisation deck stopped at slow_cold before its first time point:
   'Transient op failed, timestep too small', trouble at refp, under the trapezoidal rule, gear and
   xmu=0.45 alike, so convert, model_agreement and the held-value rows gave no value there. The
   deck started awake from an operating point with every switch in its reset state, which the
   plates' missing DC paths make hard to find. A copy without KLU found it only through ngspice's
   transient operating point, after gmin and source stepping had failed, and then completed in
   1323 s of CPU. The deck now starts from rest with a 20 ns ramp of the supplies and references
   and pd low, as the settling deck does, and its first slot comes six clock periods after the
   ramp. Run alone at slow_cold it completed in 1110 s of CPU.

Open points
-----------

Wire loads counted twice
   The schematic caparray carried 15 fF on sump and sumn and 30 fF on outp and outn, and nowtel_mdac
   and nowtel add their own estimates on the same nets. The caparray is now drawn and its estimates
   are gone, but the estimates in nowtel_mdac and nowtel still cover wiring that the extraction of
   the three cells partly holds too, so they still err on the slow side.

Characterisation deck over its CPU share
   The block characterisation simulates 2.9 us of the MDAC with its drivers, phase generator,
   bias and comparators, and took about 12 minutes of CPU at each of fast_hot and slow_cold, six
   times its 2-minute share. Each time point costs about 60 ms, the evaluation of some 1800 PSP
   devices, and the run needs about 200 s a simulated microsecond. Fewer episodes leave some pair
   and decision with fewer than seven levels once the real path drifts from the plan.
