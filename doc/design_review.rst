Design review
=============

The plan was reviewed before any circuit work, by hand and with small Python models and no circuit
simulation. A second reading of the plan and the specification followed once the first circuits
existed. Each finding below changed the plan or the design, and none eased a limit. The last column
names the test or run that covers it, and says so where nothing covers it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A quarter-width reference pair puts the comparator trip at 160 to 295 mV at slow_cold, so an
       input of 0.26 V gets d = 0 and a residue past the OTA swing.
     - high
     - Equal signal and reference pairs, taps at vcm +/- Vref/8 from an rppd ladder (nowtel_ladder),
       swapped in the low comparator.
     - ``comparator`` at every corner with 16 samples; ``convert`` includes +0.26 V.
   * - R2
     - Transmission gates passing 0.55 V barely conduct at slow_cold, on the d = 0 code and on every
       residue sample.
     - high
     - Top plates at vcmi = 0.20 V with NMOS switches, PMOS input pair, d = 0 by split halves,
       bootstrapped input, residue and Cf switches; vcm switches only in 417 ns slots.
     - ``make switches`` (on-resistance at slow_cold, doc/switch_ron.csv); ``settling`` includes a
       d = 0 step and a mid-rail sample.
   * - R3
     - One-pole settling budget without corner shift or the OTA's own output capacitance misses
       35 ns at slow_hot and slews too long at slow_cold.
     - high
     - Phase margin target of 70 deg, tau <= 3.0 ns at slow_hot with the extracted load, refresh
       capacitor >= 0.8 of the sense capacitor. The tail, first 220 to 240 uA, is 330 uA since
       settling on the extracted MDAC missed 35 ns at slow_hot.
     - ``settling`` and ``loop`` at every corner on the extracted OTA, CMFB and capacitor array,
       the rest schematic.
   * - R4
     - Power-down left the sequencer clocked, or frozen mid-conversion.
     - high
     - One clock gate (sg13g2_lgcp_1) stops phases and sequencer; pd resets the sequencer at once
       and its release is synchronised; the interrupted conversion is never flagged valid.
     - ``powerdown`` at fast_hot on the synthesised netlist; the second run of ``convert``, with
       pd in S15; tb/nowtel_sequencer_tb.sv.
   * - R5
     - Weight tables had no home and no leakage budget.
     - medium-high
     - The committed table is nowtel_retention, a bitcell array on vdd that keeps its words
       through power-down, up to 12 bits a word (W_11). nowtel_digital, with the working table,
       sits on vddl behind nowtel_header.
     - ``powerdown`` at fast_hot counts the array's current; benches/retention.py outside CI
       (retention in signoff/pending). nowtel_digital is not built yet (calibration_engine).
   * - R6
     - The loop bench had no operating point, since every feedback path is capacitive.
     - medium
     - DC fixtures that vanish above 1 kHz, double injection between leaf cells, operating point
       compared with a transient amplify slot.
     - ``loop`` at every corner.
   * - R7
     - The wake-up search could not run as written and passed a half-biased macro at mid-scale.
     - medium
     - The first run of the convert bench converts +0.9 FS from 0.5 us after the pd release and
       compares the code with the same input converted at the end of that run. Fresh runs at 0.75
       and 1.0 us follow only when it misses by more than 1 LSB, and the figure is the earliest
       start within 1 LSB.
     - ``convert`` at every corner (wakeup, wakeup_stretch).
   * - R8
     - Positive full scale wrapped the 10-bit code to -512.
     - low
     - Assembly and correction saturate to -512 and 511.
     - tests/test_assembly.py.
   * - R9
     - The CI time was a guess.
     - medium
     - Measured CPU table after the first whole-macro run.
     - doc/cpu.rst.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The clock gate stops gclk as soon as pd rises, so a sequencer that reads pd only through a
       synchroniser clocked by gclk never sees it. A conversion broken in S15 would resume after
       the release and be flagged valid on stale charge.
     - high
     - pd resets the slot counter and clears valid at once, without a clock edge, and only its
       release passes a two-stage synchroniser on gclk.
     - Fixed. tb/nowtel_sequencer_tb.sv breaks a conversion in S15 and finds no valid conversion
       until a new strobe. The convert bench's second run, with pd in S15, checks
       pd_abandons_conversion and pd_next_conversion_valid at every corner.
   * - C2
     - A recalibration that starts from the weights already stored adds its gain error to the last
       one, and by the second cycle the deviations overflow an 8-bit table.
     - medium
     - Every cycle starts from nominal weights in nowtel_digital's working table, which is committed
       to nowtel_retention in one step after position 11. One cycle at slow_cold leaves W_11 about
       2.8% below nominal, so its committed word holds 12 bits. Two cycles in a row and one broken
       by pd are to be tested.
     - Not built yet (calibration_engine in signoff/pending).
   * - C3
     - No run checked the codes with the sequencer's real gate delays, under which an enable that
       changes on the clock edge races the phase that it gates.
     - high
     - Enables of ph1 slots change on the falling gclk edge and those of ph2 slots on the rising
       edge, half a period before use, so every switching instant comes from a phase.
     - Fixed. tb/nowtel_sequencer_tb.sv fails when an enable changes while its phase is high, and
       the synthesised netlist converts at transistor level in ``active`` at typical, slow_cold and
       fast_hot (own row convert_gates).
   * - C4
     - The power-down figure counted the analog macro alone, not the calibration logic and weight
       storage that stay on the supply.
     - medium
     - The weights are stored in nowtel_retention on vdd, and every other logic cell, nowtel_digital
       included, sits on vddl behind nowtel_header. The powerdown deck holds the array and is to
       hold nowtel_digital's gate netlist.
     - ``powerdown`` at fast_hot counts the array, written through its own strobe (0.70 uA of
       2.83 uA). Not built yet for the logic (digital_powerdown in signoff/pending).

Third review
------------

The plan was read again after the first whole-macro landing, this time with its netlists, the decks
and logs of a whole clean-clone run and the waveforms of one convert run. It moved the weight
storage into the macro, put the logic behind a power switch, moved the comparator strobe and gave
the model its own block characterisation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Stdcell storage of 200 to 300 weight bits leaks 7 to 10 uA at fast_hot, and the landed macro
       already drew 4.61 uA without it.
     - high
     - nowtel_retention, an own bitcell array on vdd, and every other logic cell on vddl behind
       nowtel_header.
     - ``powerdown`` at fast_hot with the array holding a pattern; ``retention`` at every corner.
   * - L2
     - The uncalibrated model was fitted to the residues of the very runs that it was compared with,
       and no linear stage fits them.
     - high
     - A block characterisation deck (MDAC, drivers and comparators, no sequencer) gives the model
       its stage at the corner; the model never sees the codes that it is compared with.
     - ``convert`` at every corner (model_agreement); tests/test_characterise.py and
       tests/test_characterise_bench.py on known transfers. The characterisation costs about
       12 minutes of CPU a corner against its 2-minute share.
   * - L3
     - What the next pair holds differed from the OTA output by up to 11 mV at fast_hot, depending
       on the decisions around it, because the comparators strobed 50 to 74 ps after the sampling
       pair's top-plate control.
     - high
     - The strobe rises on the late phase, 389 ps (fast_hot) to 634 ps (slow_cold) after the
       top-plate control has fallen. The OTA output still moves 0.30 to 0.63 mV before the strobe
       (CI run of commit e7272db), mostly from the next input's step through the drawn input tracks
       and from the CMFB's release ahead of the strobe, so the 0.25 mV bound is not met yet. A
       delay of the CMFB phases with the array's tracks redrawn met both bounds at slow_hot and the
       movement at fast_hot, but is not in the design (design notes).
     - ``convert`` at every corner, own rows held_value and held_before_strobe (both pending; the
       third attempt is unfinished, since convert stopped at typical and was not run at
       slow_cold).
   * - L4
     - A co-simulated run could hang in Icarus's bridge, and a hung run fails the whole CI run.
     - medium
     - The sequencer is co-simulated through Verilator, whose model runs in ngspice's own thread.
     - ``make cosim-repeat``: 50 runs at typical, none hung (doc/cosim_runs.csv).
   * - L5
     - The whole CI run took 82 minutes, with the model, the extracted MDAC, the retention array and
       more faults still to come.
     - high
     - convert runs only the eight DC inputs that its rows need, active one conversion, the
       wake-up search starts at 0.5 us and goes on only if that start misses, powerdown starts
       from rest with the weight table on a source of its own, the planted circuit fault is caught
       by the capacitor array's DAC-level row instead of convert or the settling bench, and the
       drawn cells' configurations run beside nowtel.toml; every bench prints the CPU of its runs.
     - doc/cpu.rst, with the clean-clone CI run of commit ad12781 and the levers tried. That run
       took 98.7 minutes, over the CI budget, and no setting of the solver or start tried cuts the
       cost of a simulated microsecond by more than 14%. The retention bench is kept out of the CI
       run for its CPU (pending).
   * - L6
     - The settling bench applied its decisions 1 ns after the clock edge, ahead of the phases at
       the slow corners, so it timed a corrupted step.
     - medium
     - The bench latches its decisions on the comparator strobe and checks each final value
       against the ideal residue; a sampling pair starts at the opposite DAC level.
     - ``settling`` at every corner, own row settling_final (within 1%).
   * - L7
     - Every bench ran at reltol=1e-3 with a damped trapezoidal rule, as loose as the 0.05%
       settling band, and no run compared the figures under tighter settings.
     - medium
     - Accuracy-critical figures are compared once at reltol=1e-4, undamped.
     - Settling at fast_hot on the OTA of commit e7272db: 20.26 to 20.11 ns and 0.800 to 0.790%,
       within a tenth of both margins. The characterisation at fast_hot: the model codes of the
       eight inputs moved by at most one raw count (0.06 LSB), within a tenth of
       model_agreement's margin, but the movement before the strobe from 0.226 to 0.157 mV, so
       the CI options do not stand for the held rows (solver_comparison in signoff/pending).
   * - L8
     - The four gain-boost loops of the OTA had no stability check in CI.
     - medium
     - The loop bench breaks each booster loop at a short rsil bar between the booster and its
       cascode gate.
     - ``loop`` at every corner, own rows booster_*_margin (at least 60 deg).
   * - S1
     - Clamps at the driver outputs would back-drive the powered-down rail through the driving
       cell's PMOS drain.
     - high
     - The last gate of every switch control is an isolation gate on vdd (NAND or NOR with iso).
     - ``powerdown`` at fast_hot prints vddl beside the supply current. The current of each
       isolation gate is not printed yet.
   * - S2
     - Nothing reset the logic when vddl returned, and a write strobe coming up high could write
       random data into the committed table.
     - high
     - A power-good detector on vdd holds iso and lrst until vddl is above 90% and two clock edges
       have passed; the write strobe is formed on vdd and gated by iso.
     - benches/retention.py through ``signoff sim``: random, all-0 and all-1 starts of the logic
       behind the header read the table back at typical, slow_cold and fast_hot; the bench is not
       in the CI run for its CPU (retention in signoff/pending).
   * - S3
     - At the measured CPU rates the whole-macro benches alone needed 32 minutes of eight cores.
     - medium-high
     - Shares per bench group, blocks that do not act in a run left out of it.
     - doc/cpu.rst.
   * - S4
     - The committed table is random after the first power-up, and correction would use it.
     - medium
     - A table-valid bit, cleared by a power-on reset and written last in a commit.
     - benches/retention.py through ``signoff sim``: a supply ramp left the valid bit clear at
       typical and slow_cold, but set it at fast_hot, not traced; no mismatch seeds (retention in
       signoff/pending).
   * - S5
     - pd at the commit edge could tear the committed table.
     - medium
     - A commit starts only if pd was low at the edge before and then completes on vdd.
     - benches/retention.py through ``signoff sim``: pd at 17 offsets, every 50 ps within 250 ps
       of the edge and every 250 ps out to 1 ns, left no torn word at typical, slow_cold and
       fast_hot (retention in signoff/pending).

Fourth review
-------------

The plan was read again once the corners were closed, with the netlists, the decks and logs of a
clean-clone CI run, the design and CPU notes and the pending list. The rows below are the findings
that the power-on reset, the convert bench, the powerdown bench, the CI time and the notes answer.
The retention bench in CI, the model's characterisation and the redrawn array are taken up with
their own work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The power-on reset was the lag of an RC node. On a 10 us ramp por was high only below about
       0.5 V and the pd registers had no reset, so a slow ramp left the header, the commit strobe
       and the valid bit unreset.
     - high
     - nowtel_por, a level detector with hysteresis (0.268 vdd against 0.22 Vbe plus the PTAT
       offset of a 17:1 pair), a boost while asserted and an rppd RC for the duration. por resets
       both pd registers to pd asserted, and g1, g2, the commit strobe and the valid bit as before.
     - por bench at every corner (``signoff sim`` of commit bfe9bdf): trip 0.821 to 0.871 V,
       hysteresis 69.3 to 99.7 mV, 0.136 uA at fast_hot. por falls 180 to 462 ns after the
       crossing on ramps of 20 ns, 10 us and 1 ms, but 13.7 ns after it on 100 us at slow_cold and
       up to 746 ns after it on 30 to 300 us at fast_hot (por_duration_min and por_duration_max in
       signoff/pending; two attempts, not in the design, are in doc/design_notes.rst). The
       retention bench's ramps run in CI: the valid bit stays clear, and since 0.3 pF from vdd
       to iso and from isob to vss hold both outputs while vdd ramps, iso stays asserted until
       vddl is good at every corner (0 bit errors at typical, slow_cold, slow_hot and fast_hot in
       the clean-clone CI run of commit 81448f9).
   * - T2
     - The power-good comparator decided against tapd while the vdd divider, cut through all of
       power-down, was still charging, so an 80% vddl could read as good.
     - medium
     - The divider is cut only once iso is asserted, and the comparator is clocked only once pdr
       has seen pd low, so Xg1 takes its first decision at the second edge after run rises. lrst
       falls at the third edge after the release, and the first strobe that the sequencer takes is
       over the sixth.
     - ``convert`` at every corner: the first conversion starts 0.58 us after the release and is
       within 1 LSB (wakeup 0.58 us, so the 0.5 us stretch goal is missed). ``active`` at typical
       (``signoff sim``): 0.852 mA, 0.2 LSB. The vddl level at the first good decision is not
       printed by any bench yet.
   * - T3
     - nowtel did not hold the retention array, wen and por left the macro as pins, and powerdown
       fed a separate array from a source of its own with its commit, wen, por and data tied to 0.
     - high
     - nowtel holds nowtel_core and nowtel_retention on the header's wen, por and clk, with commit
       and the 162 data lines as macro ports until nowtel_digital exists. The conversion decks
       (convert, one_conversion, active) hold nowtel_core and say in the deck that the array is
       left out.
       powerdown writes a checkerboard through the strobe in a short wake and reads it back at the
       end of the power-down.
     - ``powerdown`` at fast_hot through ``signoff sim``: 0 bit errors, valid bit set.
       ``one_conversion`` at typical on nowtel_core: code 266 against 266.24. The retention bench
       runs in CI at every corner.
   * - T5
     - The CI run took 98.7 minutes and 643 CPU-minutes, 159 of them in a wake-up bench that
       simulated the same supply ramp as convert.
     - high
     - One convert bench a corner converts the wake-up case, the eight DC inputs and the pd-in-S15
       case in two runs; the planted array fault is caught by the array's own DAC-level row.
     - doc/cpu.rst, with the CPU of every run of the last clean-clone CI run (commit b33ec13,
       30.3 minutes on 8 cores; 28.1 to 37.2 minutes for three earlier runs on the same machine).
   * - T7
     - Whole-macro decks stopped with a too small time step in the supply ramp and ran again with
       other integrations.
     - medium
     - The whole-macro decks damp the trapezoidal rule (xmu=0.45), which removes the ringing on
       logic nodes after a latch decision, and put a breakpoint every 0.2 ns for 20 ns after each
       pd release, where the logic on vddl powers up. The fallbacks stay and their count is printed.
     - ``convert`` at every corner in the CI run of commit 81448f9: no fallback (in the run of
       da0b4eb run one at typical stopped at a comparator strobe and completed with gear; design
       notes, Convert stop at a comparator strobe). active and convert no longer stop at the pd
       release (design notes, Time step at the logic's power-up), and active no longer stops in
       the supply ramp at slow_cold (design notes, Stop in active's supply ramp).
   * - T8
     - The power-down row had 4% of margin and no run said which block drew the current.
     - medium
     - powerdown takes each block's supply pin through a 0 V source in its own copies of the
       macro's subcircuits and prints each block's current beside idd_ua. The blocks must add up
       to idd_ua within 0.5% or 2 nA, and idd_ua must be within 0.5% of the two periods before
       its window (periods 22 and 23), or the bench fails.
     - ``powerdown`` at fast_hot: 2.832 uA, of which the header 0.991, the retention array 0.703,
       the MDAC 0.462, the isolation gates 0.446, the comparators 0.167 and the bias 0.063 uA.
       The power-on reset and the power-good detector count in the header until they are cells of
       their own. nowtel_digital is not built, so its share is not shown (design notes, Clock
       power of the registers on vdd).
   * - T9
     - The design and CPU notes read as run diaries, and two pending rows claimed a finished third
       attempt.
     - low
     - One short note a design failure, one CPU table of the last clean-clone run with the levers
       tried, pending rows that claim only what a note shows.
     - doc/design_notes.rst, doc/cpu.rst and signoff/pending.
   * - T11
     - The second wake-up run read a main-function code 0.5 us after its release, before the
       macro had settled by the plan's own budget.
     - medium-high
     - The convert bench's second run converts its four DC inputs from the first clock edge at
       least 1.0 us after the release, and the first of them must be valid.
     - ``convert`` at every corner (pd_next_conversion_valid, convert, model_agreement).
   * - T12
     - A power-on reset without a maximum length could swallow the pd release of the wake-up case.
     - medium
     - Both convert runs release pd at 417.7 ns, after the latest fall of the level-detecting
       reset, print when por fell and fail if it has not.
     - ``convert`` at every corner (por_fall_ns 264 ns at typical, 338 ns at slow_cold and 217 ns
       at fast_hot in ``signoff sim``).
   * - W1
     - A strobe before the sequencer leaves reset is ignored unflagged, and no document named the
       first edge taken.
     - low
     - The README names it.
     - ``convert``, run one (release 1 ns after a rising edge). None at a falling edge.
