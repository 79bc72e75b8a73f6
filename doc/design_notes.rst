Design notes
============

Each note is one design failure: what was seen, in which bench and corner, the cause, the fix and
the run that shows the fix. Figures before the drawn MDAC are from the schematic, and a note that
names no run gives the block's own development deck at the corner named. Later runs hold the
extracted OTA, CMFB and capacitor array with every other block schematic. Row figures of the
present design come from the two clean-clone CI runs of commit e7272db, which the README quotes
(the e7272db CI runs below). The history of each fix is in the git log.

Comparator
----------

Kickback asymmetry
   The first comparator tripped at +219 and -193 mV at typical, a trip error of 94 mV. The
   evaluation edge pulled the signal gates, behind the mux and the 1 kohm source, down by about 55
   mV, while the reference gates sat on the stiff ladder taps. The taps now pass a copy of the input
   mux and each of the four gates carries 50 fF, which gives 0.3 mV in the trip search.

Hysteresis from the output latch
   A NAND SR latch on the StrongARM outputs gave +/-9.5 mV of hysteresis, because the NAND's input
   capacitance depends on the held state, and driving its lower input still gave 2.1 mV. Inverters
   in front of a NOR2_2 latch load both sides alike, and the trip search finds no hysteresis within
   its 61 uV resolution.

Slow decision at slow_cold
   The first sizing took 1.49 ns to resolve 1 mV at slow_cold against 1.0 ns. Minimum-length devices
   have a threshold near 0.53 V at ss and -20 C (reverse short-channel effect), so the latch
   regenerated weakly at mid-rail. Latch NMOS of 2u/0.2u, pairs of 8u/0.4u, an 8u clock switch and
   an 80u tail mirror give 0.94 ns in the comparator bench at slow_cold, and at most 0.95 ns in
   ``make crossed``.

Trip-search bench
   ``.nodeset`` let the output latches come up at 1 in the trip search, so the decision time had no
   edge. ``.ic`` now holds them at 0. A 5 ps largest step cost 1.3 s a clock, and with the kickback
   fixed 50 ps gives the same trip points at 0.3 to 0.5 s a clock.

Sequencer
---------

d_cosim port order
   The first co-simulation left the sequencer unclocked with every enable unknown. d_cosim maps the
   nodes of a vector port from its top bit down, and the decks had listed them from bit 0. Every
   deck now lists vectors from the top bit.

Slots skipped in co-simulation
   Whole-macro runs of the first landing at typical lost two to four slots in some conversions,
   which then ended early without valid, while the sequencer's own bench passed. The adc_bridge
   thresholds at 0.45 and 0.55 vdd gave an unknown level whenever a time point fell between them,
   and Verilog counts 0 to x and x to 1 as two rising edges. Both thresholds now sit at vdd/2, and
   convert flags every conversion valid at every corner in the e7272db CI runs.

Back-to-back strobes missed
   A strobe was taken only while the sequencer was idle or in its last period, and the conversion
   started one edge later, so a strobe every twelve periods fell in period 10 and was lost. The
   strobe is now taken from period 10 on, which gives 1 MS/s, and tb/nowtel_sequencer_tb.sv has a
   back-to-back case.

Strobe after pd in S15 ignored
   ``signoff sim`` of wakeup at typical (extracted MDAC) missed pd_next_conversion_valid. The run
   strobed four periods after pd fell, while the power-good detector still held the sequencer in
   reset, so the macro was right to ignore it. The run now strobes on the first clock edge at least
   0.5 us after the second release, and wakeup meets the row at every corner in the e7272db CI runs.

Co-simulation runs that hang
   In the clean-clone CI run with the Icarus bridge, eight co-simulated runs of convert and wakeup
   slept on a futex in the bridge at 3 to 4 s of CPU. The cause inside the bridge was not found. The
   sequencer now runs through Verilator (vlnggen) in ngspice's own thread, and ``make cosim-repeat``
   completed 50 runs of two conversions at typical on a loaded machine (doc/cosim_runs.csv). Icarus
   was not run 50 times, so whether its bridge hangs again is not known.

vlnggen library name
   vlnggen names the library after the first source ending in .v and otherwise writes a hidden file
   named ``.so``, so the wrapper is benches/nowtel_sequencer_cosim.v and the Makefile fails when the
   library is missing. Verilator's lint stopped on comparisons of the 4-bit period counter with int
   parameters, and benches/nowtel_sequencer_cosim.vlt waives that rule for that file only.

OTA, CMFB and bias
------------------

Plain folded cascode at 45 dB
   NMOS gm/gds in this kit is only 15 to 25 even at 1 to 2 um of length, and 1.08 V leaves about
   0.14 V for each stacked device, so a plain folded cascode reached about 45 dB. Both cascodes are
   now gain-boosted, the PMOS side by an NMOS-input booster behind a level-shifting follower. In the
   e7272db CI runs every final value of settling lies within 0.80% of ideal.

Wide single fingers
   Single-finger devices of 40 um carried a tenth of the expected current in the PSP model. Fingers
   are now 10 um or less, and each mirror takes the finger width of its reference diode.

Fold-sink mirror off by 18%
   The fold sinks run at a Vds of about 0.15 V while their diode sat at 0.3 V, and drain-induced
   barrier lowering moved the ratio by +/-18% over corners. A replica sink, whose cascode takes the
   averaged booster outputs, now tracks the fold node and holds the 27:1 ratio within 3%. The 30:1
   ratio of the settling fix (Booster doublet at slow_hot) has not been checked against that 3%.

PMOS booster ringing
   The PMOS-side booster loop had 27 to 35 deg of margin, because the follower pole sat near its
   crossover, and the transient rang and stalled. A 10 uA follower and a 50 fF dominant-pole
   capacitor give 67 to 71 deg, and loop now measures it at every corner (Booster loops not in CI).

Fold reference at fast_hot
   A PTAT fold reference rose to 0.23 V at fast_hot, and the output gain at 0.30 V fell to 44 dB. A
   divider that mixes a sink-density Vgs with a PTAT current holds it at 0.14 V at every corner.

Booster loops not in CI
   The loop bench broke only the differential and common-mode loops, and no source can sit inside
   the OTA, since signoff replaces a listed cell with its own copy. Each booster now reaches its
   cascode gate through a short rsil bar (about 25 ohm), and the bench runs a double injection with
   currents v/R across the bar and into its gate end, R read from a copy of the bar. The e7272db CI
   runs give at least 65.6 deg (PMOS side, fast_hot). The extracted OTA must keep the labels bnp,
   gnp, bnn, gnn, bpp, gpp, bpn and gpn.

Power-down leakage of the bias and OTA
   The bias and OTA leaked 4.2 uA at fast_hot, because the 160 um core NMOS saw the whole supply
   once vbp was clamped high, and long NMOS leak more than short ones there (about 50 against 8.5
   nA/um). Minimum-length series cut switches, a drain switch on the vcmi follower and clamps on the
   cascode gates bring it to 0.23 uA.

Tail starved by its power-down switch
   A power-down switch at the tail's source took 40 uA from the tail mirror (230 to 191 uA). It now
   sits on the drain side.

Settling over 35 ns with the real load
   With the real caparray and comparators, settling took 40 ns at slow_cold and 36 ns at slow_hot on
   the 550 uA design. A tail of 270 uA, a 120 um input pair and smaller CMFB capacitors (152 fF
   sense, 126 fF refresh, the 0.83 ratio kept) fixed it, at 617 uA for the OTA at typical, over its
   550 uA share of the current budget.

Booster doublet at slow_hot
   The first clean-clone CI run with the extracted MDAC gave 39.6 ns of settling at slow_hot. The
   residue overshot by up to 0.1% and returned with a 5.5 ns time constant while the booster gates
   still moved, the doublet of the NMOS-cascode boosters, whose crossover (24 to 30 MHz) lay at or
   below the main loop's. Those boosters now run at 40 uA, which alone gave 35.03 ns, and the tail
   at 330 uA with 300 uA fold sinks. ``signoff sim`` of settling (extracted) gives 28.0 ns at
   slow_hot and 32.9 ns at slow_cold, and ``make crossed`` at most 30.4 ns, at ss, 1.08 V and -20 C.

Cost of the settling fix
   With the 330 uA tail the OTA draws about 720 uA at typical from its bias ratios, against 617 uA
   and its 550 uA share, and active_current stays met (0.851 mA at typical, e7272db CI runs). At
   typical and slow_cold the settling error still falls more slowly after about 18 ns (a time
   constant of 4 to 4.5 ns against 2.7 to 3.5 ns before), a slow component whose cause is not
   traced.

Switched-capacitor array and timing
-----------------------------------

Settling bench decisions raced the phases
   The settling bench applied each decision 1.0 ns after the clock edge, ahead of the phases at
   slow_cold and slow_hot, so in the mid-rail case pair B held 27 mV instead of 60 mV. Decisions now
   pass kit latches (sg13g2_dlhq_1) that the comparator strobe opens, each case's final value is
   checked against its ideal residue (at most 1%), and a fourth case starts the sampling pair at the
   opposite DAC level. ``signoff sim`` at slow_cold (schematic) then gave 27.8 ns and 0.27%.

Non-overlap spread
   Feedback from the late phase through dlygate4sd3 cells gave 0.89 ns of non-overlap at fast_hot
   and 1.69 ns at slow_hot. The delay now starts at the core node, ahead of the early-lead delay,
   and four dlygate4sd3 and a buf_1 give 1.06 to 1.93 ns over the corners. An rppd and cap_cmim
   delay did not help (2.12 ns at slow_cold).

Slow decision path
   The decisions hi and lo passed mux2 cells for the forced code, and the negative DAC controls were
   derived from the positive ones, so lo reached a_sa_neg 1.01 ns after the decision at slow_cold.
   Phase and forced code are now combined ahead of the last gate, hi and lo enter it directly, and
   each DAC function has its own inv_2 and buf_2, which gives 0.59 ns at worst.

Comparator strobe on the early phase
   In the first landing the held values differed from the OTA output by up to 11 mV at fast_hot,
   because the strobe rose 50 to 74 ps after the top-plate control and its kickback passed a switch
   still partly on. The strobe is now the NOR of the late phases. In the convert runs that brought
   it in (schematic) it comes 389 ps (fast_hot) to 634 ps (slow_cold) after the top-plate control
   falls to 10% of vdd, and the decisions settle 0.62 to 0.75 ns before the amplifying phase rises.

Held value and output movement at the strobe
   In the e7272db CI runs, convert gives the held value implied by each next residue up to 0.59 mV
   from the OTA output at top-plate opening at slow_hot (0.58 mV slow_cold, 0.43 typical, 0.37
   fast_hot). The output moves up to 0.63 mV at fast_hot (0.50 slow_cold, 0.45 slow_hot, 0.30
   typical) in the 412 to 796 ps to the strobe. Both limits are 0.25 mV. The slow_hot figures come
   from the second run, since the first run's time limit stopped convert there. The causes found are
   the CMFB release and the input step below, and no fix is in the design.

Strobe moved within the non-overlap
   In a development deck of the characterisation's first two episodes, a strobe two buffers after
   the early phase gave 0.23 mV of movement at fast_hot but 2.2 mV at slow_cold, and a strobe gated
   by both top-plate controls 0.24 and 2.0 mV. At slow_cold the output carries about 2 mV just after
   the top plates open, likely their charge injection through the closed loop, so no strobe inside
   the non-overlap meets 0.25 mV there. This was the first attempt, and the late-phase strobe stays.

CMFB release before the strobe
   Zero-volt sources in every branch of outp and outn of the characterisation deck (extracted MDAC)
   showed the CMFB giving up a charge that follows the residue (0.63 fC at 0.36 V, typical) as its
   refresh sets let go, about 200 ps before the strobe, and the comparators under 0.1 fC. Delaying
   both CMFB phases past the strobe (a dlygate4sd3 after an inv_4) cut the deck's movement from
   0.456 to 0.114 mV at typical, 0.226 to 0.199 mV at fast_hot and 0.391 to 0.216 mV at slow_cold.
   This was the second attempt, tried on that deck alone.

Input step through the drawn input tracks
   The next input changes at the start of S20, as pair A's top plates open, and the extracted
   caparray couples inp into outp by 9.9 fF but inn into outn by 0.08 fF, since the inp track runs
   beside the outp track (b_top couples 0.98 fF into cf_an, 0.09 fF into cf_ap). Without those slots
   the waveforms of the first CI run with the 330 uA tail give 0.22 to 0.25 mV of movement and 0.28
   to 0.32 mV of held error, against up to 0.63 and 0.54 mV. What remains is not traced.

Held figures under large input steps
   convert with the wake-up folded in (extracted MDAC, ``signoff sim`` and the CI run of 98abe0e)
   gave held errors of 1.29 to 1.71 mV and movements of 1.07 to 1.85 mV. Read per conversion from
   its saved waveforms, the worst movement sits at S20 of dc2 (1.07 mV typical, 1.85 mV fast_hot),
   where the input steps by 0.61 V to the reference's +0.9 FS, and of the wake-up conversion (0.9 V
   step). Every other conversion moves at most 0.56 mV, so the input tracks above are the likely
   cause. The redrawn channel of the third attempt is the fix that was tried.

Third attempt at the held figures, not in the design
   The CMFB delay and a redrawn array channel (outp and outn each beside vss, inp and inn either
   side of vdd, b_top beside vcmi, inp into outp 0.089 fF, DRC, LVS and pair_gain passed) were built
   on a branch. ``signoff sim`` of convert (extracted) gave 0.532 mV of held error and 0.135 mV of
   movement at fast_hot, and 0.164 and 0.154 mV at slow_hot. At typical run1 stopped near the pd
   release under all three integrations, and slow_cold was not run with convert. The attempt is
   unfinished, and the change stays out of the design until convert completes at every corner.

Pair B follows the high comparator at fast_hot
   In the third attempt's convert run at fast_hot every held error over 0.25 mV belongs to pair B
   and follows the high comparator's output within 0.05 mV. The characterisation deck misses this,
   since its decisions come from sources set 36 ns ahead. A copy that passes each decision through a
   latch opened on the phase generator's latch node puts the same waveforms within 0.186 mV. With
   the redrawn array the deck at slow_cold still moves 0.422 mV before the strobe. Neither is
   traced.

Gate-oxide stress in the bootstrapped switch
   Node x was pulled only to vdd - Vth, which would put about 1.67 V across the gate oxide of the
   charging PMOS. A second NMOS, gated by the lifted gate, now holds x at the bottom plate, so no
   oxide sees more than vdd.

Mid-rail transmission gates
   Gates of 1u/2u gave 72 kohm at slow_cold. Gates of 2u/4u give 28 kohm at 0.55 V in ``make
   switches`` (doc/switch_ron.csv), a 15 ns time constant on Cf, well within the 417 ns of a Vfix
   sample.

Solver and simulation
---------------------

Operating point with a closed bootstrapped switch
   The lifted gate and the capacitor top have no DC solution, and the operating point returned NaN.
   Benches take the operating point in the sequencer's reset state with clk low, which gives every
   plate a DC path, or start from a supply ramp.

Operating point at slow_cold
   Gmin and source stepping failed at slow_cold for some netlists of the phase generator's benches
   and for the whole-macro wake-up deck, and the gmin, gminsteps and srcsteps options did not help.
   With rshunt=1e12 the block benches converge and a copy of the wake-up deck found its operating
   point by gmin stepping. Every bench now sets it. A 1 Tohm shunt draws at most about 1.3 pA a
   node, a few nA over the macro, three orders below the power-down current.

Loop bench fixtures
   Bootstrapped switches hold no charge in a DC operating point, so at slow_cold they sat at 147
   kohm in loop. A DC fixture now sets each bootstrap capacitor 0.88 vdd above its input. Fixture
   inductors of 1e9 and 1e3 H stalled the first transient step and the operating point after
   ``reset``, so the bench uses 1 H in transients and 1e7 H in AC, ``alter`` in place of ``reset``,
   linear controlled sources as fixtures and rshunt=1e12.

References held during the supply ramp
   In a clean-clone CI run stopped part-way, active at slow_cold stopped with 'Timestep too small'
   at 12 ns on vcm while vdd was at 0.65 V. The references stood at full value from time zero, which
   forward-biases the drain junctions of the PMOS switches on them, the likely cause, not isolated
   by a run. The hub's sources now ramp with the supply over 20 ns, and a copy of the deck ran past
   400 ns. References present before the supply are not simulated.

Time step too small at latch decisions
   Under the trapezoidal rule whole-macro decks stopped with a too small time step at clock and
   latch edges, often on refp: wakeup at slow_cold and slow_hot, active at slow_cold (1.503 us) and
   typical (585 ns), and in the e7272db CI runs convert run0 at slow_hot (1.127 us) and both wakeup
   runs at typical (80.5 ns) and slow_cold (209.2 ns). The truncation test's charge floor, chgtol,
   is 10 fC by default, above a logic node's few fC, so one 0.1 to 1 ns step crosses a latch
   decision, once into a state its flip-flop cannot reach, and the next step fails at any size.

Charge floor of the truncation test
   With chgtol=1e-16, copies of the e7272db decks passed each stop under the trapezoidal rule (g1
   then rises on its clock edge at 83.74 ns) and kept the raw codes of the CI runs, at 1.7 to 2.5
   times the CPU, about 30 to 40 more minutes a CI run, so the decks keep the default. A command
   bench runs a stopped deck again with gear and then with xmu=0.45 and prints fallback_runs, and
   the active and powerdown decks use gear throughout. In the e7272db CI runs the fallbacks served
   convert at slow_hot and wakeup at typical and slow_cold.

Damped trapezoidal rule in the whole-macro decks
   Copies of the wake-up decks stopped at 80.5 ns (typical) and 209 ns (slow_cold) under the CI
   options. chgtol=1e-16, or trtol=1 (ngspice's own value for decks with XSPICE devices, which the
   options' xtrtol=7 overrides), passed both but took over 1.7 times the CPU on 1.72 us at fast_hot.
   xmu=0.45 in the whole-macro decks passed both (g1 on its clock edge at 83.73 ns) in 364 s against
   343 s, moving the first residue by 0.03 mV. convert (extracted MDAC) then completed at every
   corner with fallback_runs = 0 in ``signoff sim`` and the CI run of 98abe0e. Block decks keep 0.49.

Supply ramp with pd low
   A first cut of the one-conversion bench behind ``make`` held pd low from the start, so the bias,
   references and logic rail came up with the 20 ns supply ramp. At typical it stopped with a too
   small time step at 17.3 ns, still in the ramp, under the damped rule, and gear completed it. The
   cause was not traced. The bench now wakes from pd as convert's first run does, and ``make`` on a
   fresh clone completed without a fallback (321 s of CPU, code 266 against 266.24).

Fallback notes on stderr
   In the clean-clone CI run that brought in the fallbacks, the wakeup runs at slow_hot completed
   with gear and printed 0.5 us, but signoff took the bench's note on stderr about each second run
   as a failure. The benches now print the number of runs that needed a fallback as the figure
   fallback_runs and write nothing to stderr, and the second e7272db CI run ended SIGNOFF OPEN.

Tolerances of the settling figures and model codes
   On the OTA of the e7272db CI runs, settling at fast_hot (extracted) gave 20.108 ns and 0.790%
   with reltol=1e-4 undamped against 20.259 ns and 0.800% with the CI options, within a tenth of
   both margins (1.47 ns, 0.020%), where on the earlier OTA the final value moved from 0.51 to
   0.62%. The characterisation at fast_hot under reltol=1e-4 moved the model codes of the eight DC
   inputs by at most one raw count (0.06 LSB against 0.18). The CI options stand for settling and
   model_agreement.

Tolerances of the held figures
   The characterisation deck at fast_hot (extracted MDAC of the e7272db CI runs) with reltol=1e-4
   undamped moved the output before the strobe from 0.226 to 0.157 mV, about three times its margin,
   and the fit's worst held error from 0.063 to 0.035 mV, in 2178 s of CPU against 1039 s. 0.2 mV on
   the 1 pF pair is about 0.2 fC, far below the default chgtol, which is the likely reason, not
   shown by a run. The CI options do not stand for the held rows, and a convert run at reltol=1e-4
   would take about twice the CPU (solver_comparison).

Time limits of shared cores
   In the first clean-clone CI run with the drawn MDAC, which starts every run at once, powerdown
   reached its 60-minute limit of wall time while about 30 runs shared the cores. signoff's limits
   count wall time, so the heavy benches now allow 110 minutes, settling 90 and loop 60. In the
   first e7272db CI run, which shared the machine with other work, convert at slow_hot still reached
   its 110 minutes.

Logic rail and retention
------------------------

Time step at the logic's power-up
   With the level-detecting reset, active stopped at 171.4 ns, 3.3 ns after the pd release, at
   every corner (CI run of 4b92c17, again in ``signoff sim`` at typical). A copy that saved every
   node stopped there with vddl at 0.65 V, the phase generator's and drivers' nodes slewing at 0.5
   V/ns after a 0.66 ns step and the reset's nodes still; with a 0.1 ns largest step it ran on. The
   decks now put a breakpoint every 0.2 ns for 20 ns after each release: convert and active complete.

First strobe after a release
   active at typical then converted nothing (valid low, decisions constant). A copy that saved the
   header's nodes showed lrst falling at the third edge after the release, as T2 makes it, and the
   strobe over the fifth edge ignored with busy low. The strobe now comes over the sixth edge, S0
   0.58 us after the release as in convert: 0.852 mA and 0.2 LSB at typical (``signoff sim``).

Operating point of active at slow_cold
   With the level-detecting reset, active's operating point at full supply failed at slow_cold
   (gmin and source stepping, then the transient operating point, every node NaN), and nodesets
   from the typical point did not help. active now ramps the supplies with pd high and releases pd
   after the fifth edge, as convert does: 0.852 mA at typical, 0.2 LSB at typical and slow_cold.

Convert stop at a comparator strobe
   convert's run one at typical stopped at 4.7096 us with the reset in, 46 to 100 ps steps before
   it, and completed with gear (``signoff sim``, fallback_runs = 1). A copy that saved every node
   stopped there as the comparators' clock rose and the drivers switched, with the residue within
   0.3 mV of the gear run's, so the gear figures stand. The damped rule is kept for the other runs.

Logic leakage in power-down
   In the first landing the phase generator and drivers leaked 1.87 uA at fast_hot, and with the
   sequencer's 108 cells powerdown drew 4.61 uA. These now sit on vddl behind nowtel_header, and the
   last gate of every switch control is an isolation gate on vdd (NOR with iso, NAND with isob for
   PMOS switches), so no vdd net reaches a vddl drain. In the e7272db CI runs powerdown gives 2.87
   uA at fast_hot with the weight table counted.

Slow fall of vddl
   With the header open, vddl fell only by the leakage of the logic behind it, a time constant of
   microseconds on 20 pF. An NMOS clamp driven with the header gate now empties the rail in about
   100 ns, and powerdown at fast_hot reads vddl at 65 uV (``signoff sim``, extracted MDAC).

Reset that tears a commit
   An lrst that followed pd at once would reset the working table while a commit, allowed at the
   edge after pd rises, is writing it. pd is now registered twice, iso and lrst follow the second
   register, and the strobe of a few nanoseconds ends long before. The retention bench's pd steps
   across the commit edge leave no torn word at typical, slow_cold and fast_hot (Retention bench).

Cost of the logic rail in simulation
   With the logic behind the header, active at typical took 2401 s of CPU against about 20 minutes
   before for the same two conversions (0.745 mA, codes within 0.8 LSB), and powerdown 2035 s for
   0.85 us. A likely cause, not shown by a run, is that the cells now share vddl, a node of the
   matrix, where they shared the vdd source before. Active now runs one conversion.

Supply ramps with the header
   The powerdown deck stopped with a too small time step at 6.5 ns of its 20 ns supply ramp at
   fast_hot, and later near 14 ns on refp under every integration. A retention deck with the
   sequencer stopped at 17 ns at typical. The active deck and the retention start runs now start
   from an operating point in power-down, and powerdown ramps its supplies and references over 100
   ns with gear, which completes at fast_hot in about 385 s of analysis time.

Operating point in power-down
   The powerdown deck's operating point, 3500 devices with vddl down, every switch open and the
   table's latches bistable, was stopped by the time limit of the first CI run with the drawn MDAC,
   and a copy with both pd registers set by .ic was still in gmin stepping after 10 minutes. The
   deck now starts from rest with pd high and ramps the supplies over 100 ns.

Power-down current still falling
   With the header opened at two periods, the current fell from 3.08 uA over periods four to six
   to 2.87 uA over periods ten and eleven at fast_hot, so that figure erred high. The header now
   closes at eight periods, after the table's write. Per period, the current is within 0.1% of its
   final 2.832 uA from period 18 on, and the figure is read at periods 22 and 23 (a 40-period copy
   of powerdown at fast_hot, 670 s of CPU).

Weight table outside the macro
   powerdown fed a separate array from a source of its own, its pattern set by .ic and its commit,
   wen, por and data tied to 0, since nowtel did not hold the array. nowtel now holds nowtel_core
   and nowtel_retention on the header's wen, por and clk. powerdown writes a checkerboard through
   the strobe in a short wake and reads it back in power-down: 0 bit errors, valid set, 2.832 uA
   at fast_hot (``signoff sim``, extracted MDAC).

Clock power of the registers on vdd
   powerdown at fast_hot draws 2.832 uA against the plan's budget of 1.8 uA. A copy with an ammeter
   on each cell of the header and the array (456 s of CPU) gives 0.60 uA to the header's two pd
   registers and 0.28 uA to the array's start register, the clock power of three sg13g2_dfrbpq_1 on
   the free-running clock, so the header draws 0.99 uA against 0.3 uA. Not fixed: a gated clock must
   keep the commit atomic and the pd release synchronous, which only the retention bench checks.

Unpowered array from a port named like a parameter
   In the powerdown deck the array sat on a node named ``{vdd}``, charged only by its initial
   conditions. ngspice took the port vdd, near the end of the array's 332 ports, for the expression
   {vdd} because the deck defines a parameter vdd. nowtel_retention now takes vddl, vdd and vss
   first, which powered the array: 2.77 uA against 2.08 uA unpowered. A deck of the array alone at
   fast_hot, with its clock still and vddl at 0, draws 0.47 uA from vdd.

Retention bench
   Eight runs, three at a time: the whole array with the sequencer and phase generator through two
   power-downs, ramps of 20 ns, 10 us and 1 ms on the reset, header, strobe and valid cell, and the
   pd steps and three releases on W_11[+1]. ``signoff sim`` (schematic): 1, 1 and 0 bit errors at
   typical, slow_cold and fast_hot (Isolation at half the supply early in a 20 ns ramp), in 1020, 859
   and 497 s of CPU against 900 s, 781, 665 and 351 s in the whole-array run (3,700 MOS). Not fixed.

Valid bit set after the supply ramp at fast_hot
   With the RC reset, the old bench's ramp run at fast_hot set the valid bit one period after a 20
   ns ramp, with iso released before any clock edge; that run saved neither g2 nor clkc. With the
   level-detecting reset, ``signoff sim`` of the retention bench at fast_hot (schematic) holds the
   valid bit clear at every time point of ramps of 20 ns, 10 us and 1 ms, and gives 0 bit errors.
   The cause of the old event stays untraced.

Isolation at half the supply early in a 20 ns ramp
   In the retention bench's 20 ns ramp (``signoff sim``, schematic) iso sat at 0.31 V, below half of
   vdd, from vdd 0.63 to 0.70 V at typical: a copy saving the header's nodes showed every gate near
   half of vdd until por reached a level at 10.6 ns, and g2 reset at 12 ns; nothing was written.
   Fix: 0.3 pF from vdd to iso and from isob to vss in nowtel_header, about twice their estimated
   load; iso stays at 0.967 vdd or more from vdd 0.5 V at typical (``signoff sim``), and retention
   gives 0 bit errors at every corner in the clean-clone CI run of commit 81448f9.

Stop at the release of the 1 ms ramp
   With those capacitors the retention bench's 1 ms ramp stopped as por fell at typical (725.8 us)
   and slow_cold (796.7 us), at the reset's Q1, under gear and damped as well; a copy at typical
   saving the reset's nodes showed en risen and vc charging as designed up to the stop. Copies at
   reltol=1e-4 (both corners) and with a 30 ns largest step (typical) completed. spicerun tries
   reltol=1e-4 as a third fallback, and the bench prints the runs that needed one.

Stop in active's supply ramp
   In the clean-clone CI run of commit 626ae67 active stopped at slow_cold 13.6 ns into the 20 ns
   supply ramp (too small a step, at refp), with the header's iso capacitors in; typical and fast_hot
   completed. The CI deck stopped there again when cut after 30 ns; copies with chgtol=1e-16 or a
   0.2 ns largest step ran through, damping did not. The deck's grid source now puts a breakpoint
   every 0.2 ns in the first 25 ns, as at the pd release; the CI run of 81448f9 completed it.

Retention at the crossings
   ``make crossed`` of the retention bench: on commit 83c2dd5 one iso error in the 20 ns ramp at
   fs_typical and ss_hot_fast_passives and a stop in the cycle run at ss_cold_typical_passives; on
   ddd6211 (iso capacitors) 0 errors at ff_hot_low_supply, sf_typical and ff_hot_slow_passives.
   start_random's transient op fails at ss_cold (the reset's Q1); at fs_typical the start runs'
   operating point fails (gmin and source stepping) and the transient op clears the valid bit,
   and the steps run stops under every fallback at ss_hot_fast_passives. Not fixed.

Start state lost in a transient operating point
   The random release run at typical lost its valid bit before its first time point: its operating
   point failed, and the transient that replaced it ramped the supply, so the power-on reset cleared
   the bit. The working table side now takes its start state at the release, with the operating point
   of the all-0 start, and every run fails if it does not begin from its initial conditions.

Operating point with iso released
   Runs that started awake failed gmin and source stepping at typical, and the whole-array copy spent
   minutes there. Every run of the retention bench now starts in power-down and wakes.

Reset's operating point at slow_cold
   In ``signoff sim`` of the retention bench at slow_cold the pd-step and release runs failed every
   stepping of their operating point and the transient one, at an HBT of the power-on reset, and so
   did each fallback. Copies with por and porb set as released by .ic reached the point by source
   stepping, and every run now starts that way.

Cost of the first retention bench
   The first version took 2108 s of CPU at typical. Each start run spent half its time in its
   operating point and held a 0.25 ns step over 333 ns, and the pd steps made 4593 time points at a
   1 ns step over 2.5 us. The runs without the sequencer now start from a supply ramp, the ramp and
   write runs are one, and the start runs open 5 ns before the release and end 2.7 periods after it,
   where iso has fallen, with gear: 1325 s at typical.

Operating point with initial conditions
   A start run needed 451 iterations in its operating point. For every node under .ic ngspice clears
   its matrix row at each iteration by a scan over all 12,900 equations. Each latch now gets one .ic
   node and vddl is held at 0, which cut the iterations to 307. Starting from rest (uic) left the
   power-on reset's capacitor and the valid cell near 0 V, since the kit's capacitors do not take
   the node values, and the reset then cleared the valid bit, so that was dropped.

Long steps in the runs without the sequencer
   With a 5 ns largest step the supply-ramp runs stopped at 5.1 ns on clk. At slow_cold a 2 ns step
   let iso fall before any clock edge, and the request wrote the table while vddl returned (92 bit
   errors). Copies saving the detector showed g1 and g2 set without an edge on clkc under gear at 2
   ns, not under the trapezoidal rule. We take both as artefacts, not proven, with a race of run
   against clk not ruled out. The runs are back at 1 ns, the ramp with a breakpoint every 0.5 ns.

Header turn-on at a long step
   With gear and a 1 ns largest step, the all-0 and all-1 start runs stopped with a too small time
   step 2.7 and 3.3 ns after the release, under each fallback too. The pd source now has a corner
   every 0.25 ns for 20 ns after the release, each restarting the integration at first order while
   vddl ramps, and the largest step is 2 ns elsewhere.

Power-on reset at slow_cold
   After the supply ramp the power-on reset ends about 110 ns into the run at slow_cold, against 70
   ns at fast_hot, so iso falls at the third clock edge. The pd-step run's first write at that edge
   was blocked and its first read counted 70 bits. That write now comes at the fourth edge and the
   steps follow one period later.

Power-on reset
--------------

nowtel_por compares 0.268 vdd with 0.22 Vbe plus n Vt ln17, the offset of a pair of 17 units
against one, which makes the threshold a fraction of a bandgap without an amplifier. Figures are
from ``signoff sim`` of the por bench on the schematic of commit 0a37ef4, one corner at a time,
unless a note says otherwise.

Reset from an RC lag
   The first reset was an inverter on a 300 fF node that a long PMOS charged. On a 10 us ramp the
   node trails vdd by about 50 mV, so por was high only below about 0.5 V and neither pd register
   had a reset (design review T1). nowtel_por replaces it, and por resets both pd registers to pd
   asserted: rising trip 0.821 to 0.871 V and hysteresis 69.3 to 99.7 mV over the four corners.

Regulated base node
   A first cell drove the bases of its pair from a PMOS with R1 (40 Mohm) as the only load. The
   start-up kick took the node to 0.87 V, R1 drained it over about 10 us and the cell then sat near
   50 pA for microseconds (development deck, 20 ns ramp, typical). The cell is now a diode-connected
   dVbe cell, whose nodes are all low impedance, and the divided Vbe comes from a branch of its own.

Body capacitance of rhigh
   The kit's rhigh carries about 15 fF a megaohm at each end, so the 60 and 80 Mohm dividers have
   time constants of 12 and 28 us. Compensated with cap_cmim, the taps' capacitive ratios missed the
   resistive ones by up to 7% between the capacitor corners. Each tap is now balanced by a dummy
   rhigh with its body on the other side, the same kind of capacitance as the resistors' own: the
   Vbe tap gives 0.2198 at 1 MHz against 0.2200 at DC at typical, slow_cold and fast_hot alike.

Slow decision on a 10 us ramp
   With a 6 nA tail and 0.15 um input units the comparator decided 0.35 to 0.45 us after the
   crossing on a 10 us ramp, and por fell up to 614 ns after it (development deck, slow_cold). While
   por is asserted the tail now runs sixteen units and the Vbe branch five times its current, with
   0.5 um units that stay weakly inverted: 383 to 462 ns on the 10 us ramp.

Stdcells in the reset
   The six stdcells of the delay and output logic drew 65 nA at fast_hot, 44% of the block.
   Own gates with 0.5 um PMOS, and stacked NMOS where they are off in steady state, take about 5
   nA, and the block draws 0.136 uA at fast_hot.

False release at low supply
   With a 0.5/2 um NMOS in the second stage, its leakage at 110 C beat the pull-up, which porb
   gated, so por fell at 0.3 V on a 1 ms ramp at slow_hot and turned its own boost off. The second
   stage is now two stacked short NMOS against an always-on copy of the cell current, and por stays
   asserted up to the threshold on every ramp of the bench at every corner.

Relaxation at the release
   With the hysteresis switch driven from the first stage's output, the comparator fell back to bad
   when the boost switched off after the release, and por pulsed on a 1 ms ramp at typical
   (development deck). The switch now follows enb, a full logic level that flips with the decision.

Delay still charging in the power-down window
   powerdown at fast_hot gave 3.31 uA against 3 uA. The reset alone drew 457 nA over that bench's
   window, 0.83 to 1.0 us after its 100 ns ramp, 304 nA of it through the delay's RC, which charges
   on after por has fallen. Two PMOS on por and enb now pull that node to vdd once por has fallen:
   3.00 uA. R0 went from 3.0 to 3.6 Mohm, a sixth less current in every copy of the cell current,
   and powerdown gives 2.98 uA (``signoff sim``, extracted MDAC, table counted).

Time step too small at the pd release
   With the vdd divider's switch on an and2 of runb and iso, one_conversion at typical stopped 2.6
   ns after the release, as the header turned on, and completed only with gear. A copy that saved
   the header's nodes stopped at the same 420.3 ns with the and2's output ringing by 13 mV; the
   same run with runb on the switch, or with a nor2 of run and isob, ran past 425 ns. The switch
   now takes the nor2, the same function, and one_conversion completes with no fallback at typical
   and slow_cold.

Valid read too early at slow_cold
   one_conversion at slow_cold reported the conversion as not valid, with its code right. A copy
   that saved valid, busy, the clocks, iso and lrst showed valid crossing mid-rail 3.05 ns after
   its clock edge, 50 ps after the bench read it; busy fell at that edge as it should. The bench
   now reads valid 6 ns after the edge, and the conversion at slow_cold is valid with code 266.

Release on slow ramps, not met
   With ramps of 20 ns, 1, 10, 30, 100 and 300 us and 1 ms, por fell 13.7 ns after the crossing on
   100 us at slow_cold, 61 ns after it on 1 us at fast_hot and 512 to 746 ns after it on 30 to 300
   us at fast_hot, against 100 to 500 ns (``signoff sim`` of the por bench of commit bfe9bdf). At 12
   mV a microsecond the 400 ns window is 5 mV of trip, and the trip moves 2 to 4 mV with the ramp
   rate through the vdd divider's 28 us time constant and the comparator's lag. Not fixed.

Lags behind the release on slow ramps
   Copies of the por bench's decks saving x, t, d, g, o and o2 (commit 46bf41c): x/vdd at the trip
   rises from 0.2681 on 1 ms to 0.2710 on 30 us at fast_hot and to 0.2742 at slow_cold, a divider
   lead of about 0.3 and 1.2 us; at fast_hot the comparator needs 0.7 mV more of x - t on 300 us than
   on 1 ms, o2 drifting 0.12 V/us with o held at 0.07 V, 0.14 V below da; with the divider of attempt
   1, the mirror gate g lags its DC value by 1.6 mV on 1 ms and 10 mV on 30 us at typical, lifting d
   and t. A lag T moves a slow ramp's release by about T(1 - r_1ms/r): the chain needs T < 150 ns.

Release on slow ramps, attempt 1, not in the design
   A working copy (``signoff sim`` of the por bench, four corners, not committed) tripped o2 at the
   pair's balance, switched in a divider of a sixteenth of the resistance while por is asserted (x/vdd
   0.2672 to 0.2673 on 30 us to 1 ms) and fed the Vbe boost from a rhigh (t within 0.1 mV of DC on
   300 us and 1 ms): 242 to 698 ns at typical, 312 to 930 ns at slow_cold, 301 to 802 ns at slow_hot,
   a stop on 1 ms at fast_hot. The comparator still lags 0.4 to 0.9 us; four times its current made
   por re-assert at slow_hot. The cell stays as in commit 46bf41c.

Release on slow ramps, attempt 2, not in the design
   A working copy, not on main: attempt 1 plus a boost bias from a resistor, gain-limited stages, a
   fast copy of the t divider and chgtol=1e-16 in the bench; AC runs at the DC trip put en 186 to
   459 ns behind vdd, most of it at o2, twice the spread on the ramps. ``signoff sim``: 178 to 354
   ns at typical, 256 to 456 ns at slow_cold, 224 to 416 ns at slow_hot; at fast_hot the off
   switches of the fast dividers leak (a 0.3/1 um NMOS passes 7.9 nA there), pull x 50 mV low
   after the release and por re-asserts every 6 us. Switches on x and t need another form.

Release undone at ss, 110 C with bcs passives
   On the 1 ms ramp of ``make crossed`` (commit fb3e337) por fell 0.2 us after the first good
   decision at 0.8805 V and then toggled every 0.45 us until the solver stopped. Saved nodes: the
   tail drops eightfold as the boost turns off, the 2 um first-stage mirror carries the boosted
   current for about 200 ns, o falls from 0.35 to 0.04 V and o2 rises to 0.48 V, which reads as
   bad. At sf_typical o2 peaks at 0.37 V and en holds. Not fixed.

Second stage on leakage at ff, 110 C
   At ff_hot_slow_passives (``make crossed``, commit fb3e337) the stacked pull-down of o2 leaks as
   much at o = 30 to 50 mV as the one-unit pull-up supplies, so o2 follows the supply and the bias
   current. The release starts at 0.7916 V on the 1 ms ramp, 18 mV short of the comparator's trip,
   and 725.6 ns after the crossing on the 10 us ramp. Not fixed.

Solver stops in powerdown at two crossings
   powerdown stopped with a too small time step at ss_cold_typical_passives, on por's falling edge,
   and at ff_hot_slow_passives, 2.7 ns after the pd release, both at the reset's diode Q1 with the
   saved waveforms steady. Copies at reltol=1e-4 completed with 0.552 and 2.881 uA and the table
   read back. doc/crossed.md keeps the stops as failures.

Drawn MDAC
----------

Buried layer of ntap1 in a merged well
   The kit's ntap1 draws its own nBuLay, and the DRC deck also generates nBuLay 1 um inside every
   wide NWell. Near the edge of a well drawn over a row of PMOS the two merged into a 0.85 um step
   and broke NBL.a. Every ntap1 now has at least 1.3 um of NWell on each side, and DRC passes.

Doubled shapes of the PMOS PCell
   The PMOS PCell draws some poly fingers and strips twice. The script took the first ng poly boxes
   as the fingers, so each gate contact of the input pair moved to the next finger and LVS found inp
   shorted to inn. Shapes are now made distinct before they are counted, and LVS matches.

Taps too far from wide devices
   A 61 um fold-sink pair and 37 to 39 um PMOS devices broke LU.a and LU.b, which want every active
   within 20 um of a tap. Such devices are drawn as parallel parts of 20 um or less with a tap
   between them, which LVS merges back into the schematic's device.

Common-mode error from the wiring channel
   With Metal4 tracks at 0.6 um pitch, the first extracted nowtel_cmfb coupled 16 fF between
   neighbours (cmfb to ba, an to ba) and held the output common mode 7.0 mV off before a 50 mV step
   and 12.6 mV after it at typical (schematic 0.8 and 0.7 mV). At 1.2 um pitch, with the phase lines
   at the channel's edges behind a supply track, 1.4 and 6.3 mV remain and settling to 1 mV takes
   1000 ns. The cause of the remaining error is not traced.

Pair gain moved by the wiring
   The first extracted caparray gave (Cs + Cf)/Cf from 2.016 to 2.055 at typical. Each top-plate
   lane ran beside its Cf lane (15 fF), and long stubs of the lower row ran beside summing-node
   stubs (8 fF from sump to csb_an). A dummy lane now separates the top-plate lane, and the summing
   and plate tracks sit at the channel's edges beside quiet tracks, which gives 2.001 to 2.005.

Operating point of the caparray bench
   With eight arrays in one deck, the operating point at slow_cold failed gmin and source stepping,
   and the transient start left some switches half on (a gain of 1.9965 from the schematic and 2.06
   from the extraction). The deck now sets rshunt=1e12, and both converge.

Fold-node capacitance of the drawn OTA
   The first drawn OTA carried 160 fF of wiring on each fold node against an 8 fF estimate, and with
   all three cells extracted settling at slow_cold took 35.9 ns (27.5 ns schematic). The pairs now
   sit above the fold sinks, the fold tracks at the channel's edge beside free tracks and the bars
   1.2 um apart, which leaves 93 and 98 fF (34.9 ns). Drain stubs apart cut foldp to foldn from 13.5
   to 9.6 fF, and settling at slow_cold stays at 32.9 ns after the OTA's later changes, so more gain
   must come from the 37 to 41 fF to vss and the 16 fF to vbl.

Booster loads cut off from their taps
   The four rsil bars were first drawn inside the booster groups, between the last device and the
   group's tap, which moved the tap 4.8 um out, and two booster loads broke LU.b. Each group now
   ends with its tap as before, and each bar follows with a tap of its own.

OTA bandwidth at slow_hot
   With 1.6 pF on each output the extracted OTA's unity-gain frequency is 119 MHz at slow_hot (117
   MHz schematic), below the 123 MHz that a 3.0 ns time constant implies at a feedback factor of
   0.43. The settling bench, which holds the real loads, is the judge, and it meets 35 ns at every
   corner.

Wire loads counted twice
   The schematic caparray carried 15 fF on sump and sumn and 30 fF on outp and outn, and nowtel_mdac
   and nowtel add their own estimates on the same nets. The drawn caparray has lost its estimates,
   but those of nowtel_mdac and nowtel still cover wiring that the extraction partly holds too, so
   the figures err on the slow side. Not fixed.

Model
-----

Stage fitted to the residues it was compared with
   The uncalibrated model took each pair's gain and DAC levels from a linear fit to the residues of
   the very conversions it was compared with, which left up to 8 mV at typical and missed the codes
   by 9.1 LSB at fast_hot. The stage now comes from the characterisation deck (MDAC, drivers, phase
   generator, bias and both comparators, forced decisions at 12 MHz), a cubic law for each pair and
   decision with a shift for each decision before, and model_agreement is at most 0.312 LSB in the
   e7272db CI runs.

Slow tail of the step before
   With the held value read 20 ps before the strobe and no memory term, the laws left up to 1.56 mV
   (0.53 mV rms) at fast_hot, where the booster doublet leaves part of the step before in the
   residue. A memory term of the held value before brought this to 0.40 mV. Read at the top-plate
   opening the fit leaves 0.38 mV (0.14 mV rms) at fast_hot and 0.18 mV at slow_cold (schematic).
   The memory coefficient is poorly fixed for pair B, but a prediction along a conversion is not
   affected.

Held value read before the strobe
   ``signoff sim`` of convert at slow_cold (schematic) gave model_agreement 0.438 LSB with the held
   value read 20 ps before the strobe. The same waveforms read at the top-plate opening give 0.188
   LSB, and the held values implied by each next residue stay within 0.36 mV of the OTA output. The
   model now reads there, and the e7272db CI runs give 0.062 to 0.312 LSB over the corners.

Characterisation deck on the drivers' old ports
   The first clean-clone CI run with the drawn MDAC stopped the characterisation deck at its netlist
   at every corner, since the drivers had gained iso, isob and vddl in the same revision. The deck
   now ties iso low and isob and vddl to vdd, as the settling bench does, and completes at every
   corner in the e7272db CI runs.

Characterisation operating point at slow_cold
   In the first clean-clone CI run with the 330 uA tail the deck stopped at slow_cold before its
   first time point ('Transient op failed', trouble at refp) under every integration, so convert
   gave no value there. Its awake start with every switch in reset is hard to solve, since the
   plates lack DC paths. It now starts from rest with a 20 ns ramp and pd low, its first slot six
   periods later, and ran alone at slow_cold in 1110 s of CPU.

Characterisation deck over its CPU share
   The characterisation simulates 2.9 us of the MDAC block, about 1800 PSP devices at about 60 ms a
   time point, and takes 963 to 1024 s of CPU a corner in the e7272db CI runs, many times its share
   of the CI run. Fewer episodes would leave some pair and decision with fewer than seven levels.
   Not fixed.
