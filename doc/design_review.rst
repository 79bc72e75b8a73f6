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
     - Phase margin target of 70 deg, tau <= 3.0 ns at slow_hot, tail of 220 to 240 uA, refresh
       capacitor >= 0.8 of the sense capacitor.
     - ``settling`` and ``loop`` at every corner (schematic; the extracted MDAC is not drawn yet).
   * - R4
     - Power-down left the sequencer clocked, or frozen mid-conversion.
     - high
     - One clock gate (sg13g2_lgcp_1) stops phases and sequencer; pd resets the sequencer at once
       and its release is synchronised; the interrupted conversion is never flagged valid.
     - ``powerdown`` at fast_hot on the synthesised netlist; ``wakeup`` run with pd in S15;
       tb/nowtel_sequencer_tb.sv.
   * - R5
     - Weight tables had no home and no leakage budget.
     - medium-high
     - nowtel_digital on the hub's always-on supply with 8-bit deviations.
     - Not built yet (listed in signoff/pending as calibration_engine).
   * - R6
     - The loop bench had no operating point, since every feedback path is capacitive.
     - medium
     - DC fixtures that vanish above 1 kHz, double injection between leaf cells, operating point
       compared with a transient amplify slot.
     - ``loop`` at every corner.
   * - R7
     - The wake-up search could not run as written and passed a half-biased macro at mid-scale.
     - medium
     - Fresh runs at 1.0, 0.75, 0.5 and 0.25 us after release with +0.9 FS, each against a run
       started 3 us after release.
     - ``wakeup`` at every corner.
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
     - pd closes the clock gate, so a sequencer that only samples pd through a synchroniser never
       sees it. The slot counter stays in S15 through sleep and finishes a stale conversion flagged
       valid after release.
     - high
     - pd resets the slot counter and clears valid asynchronously; the release passes a two-stage
       synchroniser on gclk.
     - tb/nowtel_sequencer_tb.sv (pd in S15, then no valid conversion until a new strobe);
       ``wakeup`` run with pd in S15.
   * - C2
     - Each recalibration starts from the stored weights, so gain errors accumulate and the second
       cycle overflows an 8-bit deviation table.
     - medium
     - Every cycle starts from nominal weights in a working table, committed to nowtel_retention
       after position 11; the committed words hold 12 bits for W_11. Two successive cycles and an
       interrupted one are to be tested.
     - Not built yet (calibration_engine in signoff/pending).
   * - C3
     - Enables that change on the clock edge race the phases that they gate once the sequencer has
       real gate delays.
     - high
     - Enables for ph1 slots are registered on the falling gclk edge and those for ph2 slots on the
       rising edge, so each changes half a period before use; every switching instant comes from a
       phase.
     - tb/nowtel_sequencer_tb.sv fails when an enable changes while its phase is high; the
       synthesised netlist converts in ``active`` at typical, slow_cold and fast_hot (own row
       convert_gates).
   * - C4
     - The power-down row leaves out the calibration logic that stays powered.
     - medium
     - The weight storage is nowtel_retention on vdd and every other logic cell sits on vddl
       behind nowtel_header; nowtel_digital's gate netlist is to join the powerdown deck.
     - ``powerdown`` at fast_hot counts the array; nowtel_digital is not built yet
       (digital_powerdown in signoff/pending).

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
     - ``convert`` at every corner, own rows held_value and held_before_strobe (both pending after
       three attempts).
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
     - doc/cpu.rst, from single runs and the clean-clone CI runs of commits 7b8b835, dfe8122 and
       e7272db. The run of dfe8122 took 106 minutes, over its 60-minute budget, and no setting of
       the solver or start tried since cuts the cost of a simulated microsecond by more than 14%.
       The retention bench is kept out of the CI run for its CPU (pending).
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
