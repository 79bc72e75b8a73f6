CPU time
========

Every ngspice run uses one thread, and nearly all of its CPU goes to the kit's PSP transistor
model. The whole macro holds about 1750 MOS devices: 684 in the extracted MDAC (392 in the OTA,
whose drawn fingers are extracted one device each, 268 in the capacitor array and 24 in the CMFB),
506 in the switch drivers, 198 in nowtel_header, 182 in the phase generator, 88 in the two
comparators, 31 in the bias and 48 in the hub's buffers. The sequencer's gate netlist comes on top
in active and powerdown, and the weight table's 1.8k devices in powerdown. Every device is evaluated
at every Newton iteration whether it switches or not. A cut of convert's run0 to 1.3 us at typical,
run alone, took 431 s of CPU for 3093 time points (367 rejected) and 15611 Newton iterations, about
five a time point, of which the matrix load took 360 s and the factorisation 43 s. ``perf record``
put 38% of the samples in the PSP evaluation and 12% more in the math library under it. A
conversion costs about 12,000 Newton iterations a simulated microsecond, and none of the settings
below cut that by more than 14%.

Runs sharing the cores cost almost no extra CPU: eight and then 24 copies of a 0.1 us cut started at
once took 25.8 to 28.0 s each, against 25.5 s alone. ``make check`` starts every run of
nowtel.toml at once (``signoff run -j 96``), and the drawn cells' configurations beside them.

Last clean-clone CI run
-----------------------

The whole ``.ci/run`` of commit 5509aef (clone and HOME from mktemp, CI=true, nothing else on the
machine, 8 cores) took 35.9 minutes of wall time and 16532 s of user CPU, and ended with exit
status 0: nowtel SIGNOFF OPEN with every failure on the pending list, and the three drawn cells'
configurations SIGNOFF PASS beside them, their planted faults caught. It is within the 60-minute
target; the run of 81448f9, the same circuits and benches, took 37.5 minutes. Against the run of da0b4eb (61.1 minutes) no convert run needed a fallback integration,
where run one at typical had stopped at a comparator strobe and run again with gear, which had set
the end of that run; the decks differ from those of da0b4eb in the header's iso capacitors and
active's time grid, and why run one no longer stops was not traced. The retention bench took 589 to 1133 s of CPU a corner, over its 900 s share at slow_cold and
slow_hot; its 1 ms ramp ran again with damping and then at reltol=1e-4 at typical and slow_cold, and
its cycle run again with gear at slow_hot. A command bench prints the CPU of its ngspice runs
(cpu_s, without convert's trip search), while a deck bench gives only ngspice's analysis time,
which counts wall time under the run's load. The table below is printed by
``python3 flow/cpu.py build/signoff/nowtel`` from that run's folders.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - CPU (s)
     - Wall time (s)
   * - active
     - fast_hot
     - 1
     - not recorded
     - 1723
   * - active
     - slow_cold
     - 1
     - not recorded
     - 1749
   * - active
     - typical
     - 1
     - not recorded
     - 1730
   * - comparator
     - fast_hot
     - 16
     - 130
     - not recorded
   * - comparator
     - slow_cold
     - 16
     - 162
     - not recorded
   * - comparator
     - slow_hot
     - 16
     - 131
     - not recorded
   * - comparator
     - typical
     - 16
     - 131
     - not recorded
   * - convert
     - fast_hot
     - 3
     - 2035
     - not recorded
   * - convert
     - slow_cold
     - 3
     - 2133
     - not recorded
   * - convert
     - slow_hot
     - 3
     - 2065
     - not recorded
   * - convert
     - typical
     - 3
     - 2063
     - not recorded
   * - loop
     - fast_hot
     - 1
     - not recorded
     - 320
   * - loop
     - slow_cold
     - 1
     - not recorded
     - 503
   * - loop
     - slow_hot
     - 1
     - not recorded
     - 405
   * - loop
     - typical
     - 1
     - not recorded
     - 413
   * - por
     - fast_hot
     - 8
     - 55
     - not recorded
   * - por
     - slow_cold
     - 8
     - 55
     - not recorded
   * - por
     - slow_hot
     - 8
     - 55
     - not recorded
   * - por
     - typical
     - 8
     - 54
     - not recorded
   * - powerdown
     - fast_hot
     - 1
     - 493
     - not recorded
   * - retention
     - fast_hot
     - 8
     - 589
     - not recorded
   * - retention
     - slow_cold
     - 10
     - 992
     - not recorded
   * - retention
     - slow_hot
     - 9
     - 1133
     - not recorded
   * - retention
     - typical
     - 10
     - 656
     - not recorded
   * - settling
     - fast_hot
     - 1
     - not recorded
     - 891
   * - settling
     - slow_cold
     - 1
     - not recorded
     - 934
   * - settling
     - slow_hot
     - 1
     - not recorded
     - 893
   * - settling
     - typical
     - 1
     - not recorded
     - 896
   * - startup
     - fast_hot
     - 1
     - not recorded
     - 253
   * - startup
     - slow_cold
     - 1
     - not recorded
     - 262
   * - startup
     - slow_hot
     - 1
     - not recorded
     - 254
   * - startup
     - typical
     - 1
     - not recorded
     - 265


Levers tried
------------

Unless a line says otherwise, each figure is the CPU of the first 0.5 us of the convert deck at
typical, against 125 to 136 s with the CI options, from a supply ramp with a largest step of 1 ns.

- Largest step. 2 ns under either rule, or 3 ns with gear, stopped with a too small time step in the
  supply ramp, and 3 or 4 ns with a breakpoint every ns over the ramp and the release stopped at
  86.4 ns. 4 ns with xmu=0.45 completed in 123 s against 125 s. In active 3 ns stopped at 6 ns on
  refp. Not used.
- Gear integration. 157 s against 136 s, with 1279 time points against 932 (191 rejected against
  75). Used only in the active and powerdown decks and as the command benches' first fallback.
- KLU and the sparse solver. 32.5 and 33.7 s against 34.0 s with the default solver, on 1 us of the
  phase generator's deck. Not used.
- abstol=1e-10 and vntol=1e-5. 131 s against 125 s, with 4218 Newton iterations against 4249. Not
  used.
- chgtol and trtol. chgtol=1e-13 stopped at 102.9 ns, just after pd fell. chgtol=1e-16 removes the
  trapezoidal stops (design notes, Time step too small at latch decisions) at 1.7 to 2.5 times the
  CPU: run0 of the earlier convert at slow_hot took 4128 s against 2085 s for its gear run in CI.
  chgtol=1e-16, 3e-16 and trtol=1 each took over 1.7 times the CPU of the CI options on 1.72 us of
  the wake-up deck at fast_hot, extracted MDAC (stopped at 577 s against 343 s). Not used.
- Damping. xmu=0.45 in the whole-macro decks took 364 s against 343 s on the same 1.72 us, and
  passed the stops of the wake-up decks at typical and slow_cold. Used in every whole-macro deck.
- Start from an operating point. Awake from an operating point, 205 s with a 1 ns step (3140 Newton
  iterations in the operating point, 4030 after it) and 172 s with 4 ns. Over 1.65 us the 4 ns step
  saved 14% of the Newton iterations (17,454 against 20,257, the same 26 decisions), but the
  operating point costs about a quarter of a microsecond, needed source stepping, and at slow_cold
  converged only through ngspice's transient operating point. Not used.
- Fewer devices. The schematic OTA in place of the extracted one took 121 s against 136 s, 11% less,
  an upper bound on what wider OTA fingers can save. The schematic OTA, CMFB and capacitor array
  took 114 s.
- Fewer and shorter runs. The convert bench converts only the eight DC inputs of its rows, in two
  runs (9.3 us a corner against 14.8 us), and the active deck one conversion (1.7 us against 3.7
  us). The wake-up case runs in convert's two runs (5.7 and 6.6 us), which replace the
  four runs of the earlier convert and wakeup benches (about 16 us a corner), and tries 0.75 and
  1.0 us only on a miss. The planted array fault is caught on the array's DAC-level row (44 s for
  four corners) instead of settling (about 500 s a corner). The powerdown deck starts from rest
  and takes about 385 s of analysis time, where its operating point had run into the 60-minute
  limit. The retention bench's five runs took 1325 s at typical against 2108 s.
- Folding runs. Folding the wake-up runs into convert's two runs saves the second simulation of the
  supply ramp and the wake-up at every corner. ``signoff sim`` of convert took 3451 to 3627 s a
  corner with its four corners and two other benches sharing the eight cores, and the CI runs 2057
  to 2706 s. A whole CI run took 12714 to 17046 s of user CPU against 38604 s for the run of
  ad12781, which was made on another machine, so only part of that difference is the change.
- Co-simulation through Verilator instead of Icarus. 141 s against 131 s on 2.7 us of the phase
  generator and sequencer at typical, so the move was made for the hangs, not for time.

Tight tolerances
----------------

The accuracy-critical figures were compared once at fast_hot with reltol=1e-4 and the undamped
trapezoidal rule, against the CI's reltol=1e-3, xtrtol=7 and xmu=0.49, on the OTA and extracted
MDAC of the e7272db CI runs. CPU is ngspice's, each run beside other work.

.. list-table::
   :header-rows: 1

   * - Figure
     - CI options
     - reltol=1e-4, undamped
     - A tenth of the margin
     - CPU (s), CI options and tight
   * - settle_ns (settling)
     - 20.259 ns
     - 20.108 ns
     - 1.47 ns
     - not recorded, 998
   * - final_error_pct (settling)
     - 0.800%
     - 0.790%
     - 0.020%
     - not recorded, 998
   * - Model codes of the eight DC inputs (characterisation)
     - as in CI
     - at most one raw count apart (0.06 LSB)
     - 0.18 LSB
     - 1039, 2178
   * - Movement before the strobe (characterisation)
     - 0.226 mV
     - 0.157 mV
     - 0.0024 mV
     - 1039, 2178
   * - Worst held error of the fit (characterisation)
     - 0.063 mV
     - 0.035 mV
     - no row of its own
     - 1039, 2178

The settling figures at reltol=1e-3 undamped were 20.158 ns and 0.803% in 589 s. On the earlier OTA
the same comparison moved settling from 30.15 to 29.94 ns but its final value from 0.51 to 0.62%, in
752 s against 371 s. The CI options stand for settling and model_agreement and not for the held
rows (solver_comparison in signoff/pending).
