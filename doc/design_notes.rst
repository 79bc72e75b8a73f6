Design notes
============

Each design failure met so far, with its cause and fix. Every figure is from the schematic: block
figures come from the block's own development decks at the corner named, and row figures from the
whole CI run of commit d2134d1, unless a note names another run. The notes on stops with a too
small time step name the CI run or the copy of a failing deck that showed each one; doc/results.md
holds the later CI run of commit b5b7f0e.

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

Loop bench fixtures
   Bootstrapped switches hold no charge in a DC operating point, so at slow_cold they sat at
   147 kohm; the loop bench sets each bootstrap capacitor 0.88 vdd above its input with a DC fixture.
   Fixture inductors of 1e9 and 1e3 H stalled the first transient step and the operating point after
   ``reset``; the bench uses 1 H in transients and 1e7 H in AC, ``alter`` in place of ``reset``,
   linear controlled-source fixtures and rshunt=1e12.

Switched-capacitor array and timing
-----------------------------------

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
   nothing to stderr. This works round the symptom: the cause at the co-simulation bridges is not
   found, and the input bridges' thresholds, both at vdd/2, are the first suspect.

Mid-rail transmission gates
   Gates of 1u/2u gave 72 kohm at slow_cold. 2u/4u gives 28 kohm, a 15 ns time constant on Cf,
   within the 417 ns of a Vfix sample.

Logic leakage in power-down
   Phase generator and drivers leak 1.87 uA at fast_hot, over the 1.0 uA that the plan gives all the
   macro's logic, and the sequencer's 108 cells come on top. The plan's remedy, a header that pd
   opens, is not built; its rail would also need clamps on every PMOS gate line, which would
   otherwise drift low and close their switches.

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

Open points
-----------

Co-simulation runs that hang
   In the fresh-clone CI run of commit f69109c, 38 minutes in, eight of the co-simulated ngspice
   runs of convert and wakeup had stopped at 3 to 4 s of CPU, sleeping on a futex in the Icarus
   bridge, and convert at typical had exited with 'dc0: the conversion was not flagged valid'. The
   same benches completed in the CI run of commit b5b7f0e, whose code differs only in the form of
   the fallback loop. The cause is not found, and that run had not ended when this note was written.
   The benches need a bound on each ngspice run, and the bridge needs a run that shows whether the
   hang repeats.

Wire loads counted twice
   The schematic caparray carried 15 fF on sump and sumn and 30 fF on outp and outn, and nowtel_mdac
   and nowtel add their own estimates on the same nets. The caparray is now drawn and its estimates
   are gone, but the estimates in nowtel_mdac and nowtel still cover wiring that the extraction of
   the three cells partly holds too, so they still err on the slow side.

Model agreement
   In the convert runs at typical, a linear fit of each pair's gain and DAC levels to the simulated
   residues leaves errors of up to 8 mV, and the uncalibrated model built on that fit misses the
   transistor codes by 5.6 LSB at typical and 9.1 LSB at fast_hot (model_agreement). A likely cause,
   not yet shown by a run, is the comparators' kickback: they latch on the early edge that opens the
   sampling pair's top plates, and each decision moves their input nodes by tens of mV at that
   moment. A run that strobes the comparators later in the non-overlap would tell.

Characterisation of the stage
   The convert bench takes the comparators' trip points from a separate trip search at its corner,
   but it fits each pair's gain and DAC levels to the residues of its own whole-macro runs. A
   separate MDAC characterisation run is not built yet.
