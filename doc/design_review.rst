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
     - Every cycle starts from nominal weights in a shadow table, committed after position 11,
       with 10-bit deviations; two successive cycles and an interrupted one are to be tested.
     - Not built yet (calibration_engine in signoff/pending).
   * - C3
     - Enables that change on the clock edge race the phases that they gate once the sequencer has
       real gate delays.
     - high
     - Enables for ph1 slots are registered on the falling gclk edge and those for ph2 slots on the
       rising edge, so each changes half a period before use; every switching instant comes from a
       phase.
     - tb/nowtel_sequencer_tb.sv fails when an enable changes while its phase is high; the
       synthesised netlist converts in ``active``.
   * - C4
     - The power-down row leaves out the calibration logic that stays powered.
     - medium
     - nowtel_digital's supply current is to be counted in the power-down figure.
     - Not built yet (digital_powerdown in signoff/pending).
