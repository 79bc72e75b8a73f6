CPU time
========

Every ngspice run uses one thread. Nearly all of the CPU goes to the evaluation of the kit's PSP
transistor model. The whole macro holds about 1750 MOS devices: 684 in the extracted MDAC (392 in
the OTA, whose drawn fingers are extracted one device each, 268 in the capacitor array and 24 in
the CMFB), 506 in the switch drivers, 198 in nowtel_header, 182 in the phase generator, 88 in the
two comparators, 31 in the bias and 48 in the hub's buffers, with the sequencer's gate netlist on
top in active and powerdown and the weight table's 1.8k devices in powerdown. Every device is
evaluated at every Newton iteration whether it switches or not.

Where the CPU goes
------------------

One run of the convert deck (run0 of ``signoff sim`` at typical, commit 50a60cd), cut to 1.3 us
and run alone with ``rusage all``, took 431 s of CPU: 3093 time points (367 rejected) and 15611
Newton iterations, about five a time point, of which the matrix load, the device evaluation, took
360 s and the factorisation 43 s. ``perf record`` on a shorter cut put 38% of the samples in the
PSP model's evaluation and another 12% in the math library under it. Copies of the first 0.5 us
of the same deck, each run once at typical:

.. list-table::
   :header-rows: 1

   * - Variant of the first 0.5 us
     - CPU (s)
     - Time points
     - Note
   * - As in CI (extracted MDAC, trapezoidal, xmu=0.49, largest step 1 ns)
     - 136
     - 932
     -
   * - Schematic OTA in place of the extracted one
     - 121
     - 958
     - the upper bound of wider fingers in the OTA layout
   * - Schematic OTA, CMFB and capacitor array
     - 114
     - 960
     -
   * - Gear integration
     - 157
     - 1279
     - 191 rejected against 75
   * - Largest step 2 ns, or 3 ns with gear
     - stopped
     - 46
     - too small a time step during the supply ramp, as with 3 ns before

Solver settings and the start were tried on the same 0.5 us cut, with the netlist of commit
dfe8122 at typical, seven runs at once on the eight cores:

.. list-table::
   :header-rows: 1

   * - Variant
     - CPU (s)
     - Time points
     - Newton iterations
   * - As in CI
     - 125
     - 857
     - 4249
   * - abstol=1e-10, vntol=1e-5
     - 131
     - 864
     - 4218
   * - chgtol=1e-13, alone or with the line above
     - stopped
     - 145
     - at 102.9 ns, just after pd falls
   * - Largest step 2 or 4 ns, trapezoidal or gear
     - stopped
     - 23
     - at 7 to 8.5 ns of the supply ramp
   * - Largest step 4 ns with xmu=0.45
     - 123
     - 588
     - 4108
   * - Largest step 3 or 4 ns, a breakpoint every ns over the ramp and the release
     - stopped
     - 234
     - at 86.4 ns, 3 ns after the first clock edge in power-down
   * - Awake from an operating point, largest step 1 ns
     - 205
     - 840
     - 3140 for the operating point, 4030 after it
   * - The same, largest step 4 ns
     - 172
     - 511
     - 3140 and 3158

The operating point needed source stepping after gmin stepping failed, and at slow_cold it
converged only through ngspice's transient operating point. Over 1.65 us that hold a whole
conversion, the run from the operating point took 20,257 Newton iterations with a 1 ns step and
17,454 with 4 ns, with the same 26 decisions. A conversion therefore costs about 12,000 Newton
iterations a simulated microsecond, five a time point. A longer step saves 14% of that, but
only from the operating point, since every run with the ramp stopped, and the operating point
itself costs about a quarter of a microsecond. None of these settings is used.

Eight and then 24 copies of a 0.1 us cut started at once took 25.8 to 28.0 s of CPU each, against
25.5 s alone, so sharing the eight cores among many runs costs almost no CPU.

Scheduling
----------

``make check`` runs ``signoff run -j 96`` on nowtel.toml, so every corner and sample of every
bench starts at once and the eight cores are shared by time. With one worker a core, the command
benches (convert and wakeup, which start three and four ngspice runs each) held every worker for the
first hour, and the long single runs that come later in the order of the rows (powerdown, active at
slow_cold and fast_hot) then started last and set the wall time on their own. Started together,
every run finishes close to the total CPU divided by eight, unless a few long runs are left alone
at the end. The first clean-clone run of commit 40f7566, with one worker a core, was stopped after
21 minutes for this reason, when only convert and wakeup had started. The drawn cells'
configurations, a few minutes of CPU together, now run beside nowtel.toml instead of after it.

Splitting a bench into fewer, longer runs saves CPU but can cost wall time. Folding the wake-up
bench's run with pd in S15 into its first run saves about 370 s of CPU a corner, but leaves four
runs of about 2500 s that finish alone at the end; a model of eight cores shared by time gives
81.8 minutes for the folded bench and 80.8 for the split one, so the bench keeps two runs.

Changes since commit e7272db
----------------------------

- The characterisation deck takes its references, common mode and input resistors from
  nowtel_sources instead of writing the same parts itself. Run at fast_hot with the CI options it
  gave exactly the figures of the CI run of e7272db, in 1039 s of CPU beside other runs; with
  reltol=1e-4 undamped it took 2178 s.
- The retention bench makes five runs, three at a time, from supply ramps and from operating
  points with one .ic node a latch (design notes, Retention bench). ``signoff sim`` on the
  schematic took 1325, 1823 and 1402 s of CPU at typical, slow_cold and fast_hot, against 2108 s
  at typical before. It stays out of the CI run.
- The stops of the trapezoidal rule come from the default charge floor of the truncation test
  (design notes, Charge tolerance and latch decisions). With chgtol=1e-16 the whole run0 of
  convert at slow_hot completed under the trapezoidal rule in 4128 s, against 342 s to its stop
  and 2085 s for the gear run in CI, and the wake-up run with pd in S15 in 2499 s at typical and
  2393 s at slow_cold, against 1108 and 1387 s for the CI runs with their fallbacks. The setting
  is not used.
- ``signoff sim`` of settling at fast_hot took 589 s of CPU undamped at reltol=1e-3 and 998 s at
  reltol=1e-4, beside other runs.
- ``signoff sim`` of convert with the third attempt at the held figures (design notes), which is
  not in the design, took 4435 s at fast_hot and 3848 s at slow_hot, where run0 completed without
  a fallback, while at typical run1 stopped under all three integrations after 2700 s in all.

Changes since commit dfe8122
----------------------------

- The characterisation deck starts from rest with a supply ramp instead of an operating point,
  which failed at slow_cold (design notes). Its first slot comes six clock periods after the ramp
  instead of three, 0.25 us more of the MDAC block. Run alone at slow_cold it took 1110 s of CPU.
- The wake-up run with pd in S15 starts its next conversion on the first clock edge at least
  0.5 us after the second release, the first start of the bench, instead of 1.0 us after it, so
  it stops at 3.1 us instead of 3.5 us. ``signoff sim`` at slow_cold took 1324 s of CPU for it
  (gear, after the trapezoidal run stopped in the ramp at 90 s) against 1488 s in the CI run of
  dfe8122, and met every wake-up row.
- The retention bench starts its six runs at once.

Changes since commit 50a60cd
----------------------------

The landing run of commit 50a60cd did not finish within its 7200 s. It was stopped after it had
printed the rows of nowtel.toml, while the planted fault's settling runs went on. Its runs needed about 780 minutes of CPU
(estimate below from the runs of this page), so these changes cut what costs most.

- wakeup converts first 0.5 us after release, the stretch goal, with back-to-back conversions at
  1.5 and 2.5 us, the last being the reference, and runs starts of 0.75 and 1.0 us only when the
  first misses. The run with pd in S15 stays beside it. That is 7.1 us a corner against 12 us;
  ``signoff sim`` at typical took 2870 s of CPU (1512 s and 1358 s for its two runs) against 4042
  to 4727 s in the clean-clone run of commit 7b8b835. The start of 0.25 us, which no row needs, is
  not run, so 0.5 us is the least figure that the bench can print.
- powerdown starts from rest and ramps its supply with pd high, instead of from an operating point
  that never converged (design notes), and averages periods ten and eleven of a 1 us run. Copies
  of the deck at fast_hot took about 385 s of analysis time, against a stop at the 60-minute
  limit.
- active runs with gear integration, since the trapezoidal rule stopped at slow_cold (design
  notes). ``signoff sim`` took 1385, 1499 and 1366 s of analysis time at typical, slow_cold and
  fast_hot, with about eight runs on the eight cores.
- The drawn cells' configurations run beside nowtel.toml.

Earlier changes
---------------

- convert runs only the eight DC inputs that its rows need, in two runs of four conversions, which
  is 9.3 us a corner against 14.8 us. The four measurement conversions of one position are not run
  on the whole macro any more; the block characterisation drives forced codes and Vfix at block
  level. ``signoff sim`` of convert at typical on commit ca54906, while other runs loaded the
  machine, took 1019 and 1012 s of CPU for its two runs.
- active runs one conversion, from its S0 to the next conversion's S0, which is 1.7 us against
  3.7 us. ``signoff sim`` at typical on commit a4d27ef gave 0.7394 mA and 2.8 LSB, as the two
  conversions had.
- The planted caparray fault reruns the settling bench (four corners of about 400 s) instead of
  convert at typical.
- The sequencer's co-simulation moved from Icarus to Verilator. On a deck of the phase generator
  and the co-simulated sequencer over 2.7 us at typical, one run each on a loaded machine, Icarus
  took 131 s of CPU and Verilator 141 s, so the move is for the hangs, not for time.
- New in the CI run: the block characterisation in convert (about 12 minutes a corner), the
  weight table in powerdown, the drawn cells' extraction and their three configurations of kind
  analog, the booster loop breaks in loop and the fourth settling case.
- The retention bench (benches/retention.py) is not in the CI run. Its parts took about 40 minutes
  of CPU at typical (design notes), more than the budget holds; the row stays in signoff/pending.

Tried and dropped
-----------------

- A largest step of 2 ns, or of 3 ns with gear integration, in the first 0.5 us of the convert
  deck: both stopped with a too small time step during the supply ramp, after 46 and 45 time
  points.
- Gear integration on the same 0.5 us took 157 s against 136 s, with 1279 time points against 932.
  It stays in the two deck benches whose trapezoidal runs stopped (active, powerdown) and in the
  command benches' second runs.
- An operating point of the powerdown deck with both pd registers set by .ic was still in gmin
  stepping after 10 minutes at fast_hot.
- A maximum time step of 3 ns in place of 1 ns in the active deck stopped with a too small time
  step at 6 ns, on node refp during the supply ramp, while the same deck ran with 1 ns. The
  options stay as they are.
- ``.option klu`` and ``.option sparse`` took 32.5 and 33.7 s of CPU against 34.0 s with the default
  solver on 1 us of the phase generator deck.
- Starting convert and active awake from an operating point was not tried. The capacitor plates,
  the CMFB capacitors and the comparator latches have no DC path in the switched circuit, so the
  operating point would not hold the state of a running macro.

Tighter tolerances
------------------

The accuracy-critical figures were run once at fast_hot with reltol=1e-4 and the undamped
trapezoidal rule (xmu=0.5), against the CI's reltol=1e-3 and xmu=0.49 (design notes, Tolerances).

.. list-table::
   :header-rows: 1

   * - Figure
     - CI settings
     - Tight settings
     - A tenth of the margin
     - CPU, CI and tight
   * - settling.settle_ns
     - 30.15 ns
     - 29.94 ns
     - 0.49 ns
     - not recorded
   * - settling.final_error_pct
     - 0.51%
     - 0.62%
     - 0.05%
     - not recorded
   * - Model codes of the eight DC inputs (characterisation)
     - as printed
     - at most one raw count apart (0.06 LSB)
     - 0.18 LSB
     - 823 s, 2049 s

The final-value figure moves by more than a tenth of its margin, so that setting does not stand
for it yet (solver_comparison in signoff/pending); the held values of convert were not compared.

The clean-clone CI run of commit ad12781
----------------------------------------

The whole ``.ci/run`` (clone and HOME from mktemp, nothing else on the machine, session grouping
off) took 98.7 minutes of wall time and 38604 s of user CPU and ended SIGNOFF OPEN (exit 0): the
rows of nowtel.toml 5352 s (89 minutes), the planted fault 532 s (caught), and the drawn cells'
configurations SIGNOFF PASS beside them. Every row gave the figure of the runs of e7272db, since
only the characterisation's sources, the retention bench (not in the run) and documents changed.
run0 of convert at slow_hot stopped again under the trapezoidal rule and ran with gear. The
60-minute budget is not met.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU of each corner (s)
     - Note
   * - convert
     - 4043 (typical), 4096 (slow_cold), 4621 (slow_hot), 4093 (fast_hot)
     - at slow_hot run0 ran again with gear
   * - wakeup
     - 2397 (typical), 2918 (slow_cold), 2068 (slow_hot), 2180 (fast_hot)
     - second runs at typical (gear, then damped) and slow_cold (gear)

The clean-clone CI runs of commit e7272db
-----------------------------------------

The first run of this commit shared the machine with the retention bench at four corners and with
runs of the characterisation deck, all started from other login sessions under nice 19. The
kernel grouped processes by session and gave each group an equal share, so nice held none of them
back. The rows of nowtel.toml took 6663 s (111 minutes) and convert at slow_hot was stopped by its
110-minute limit, while its run0 ran again with gear after the trapezoidal rule stopped at
1.127 us, as it did in the run of dfe8122. The run was stopped in its planted fault. Its figures,
each met where the row was measured, are in the README, and its CPU is below. The second run was
made with nothing else on the machine and session grouping off. It took 101 minutes of wall
time and 40730 s of user CPU and ended SIGNOFF OPEN (exit 0): the rows 5484 s (91 minutes), the
planted fault 564 s (caught), and the drawn cells' configurations SIGNOFF PASS beside them. convert
at slow_hot ended last, again after run0's second run with gear.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU of each corner (s)
     - Note
   * - convert
     - 4371 (typical), 4447 (slow_cold), 4451 (fast_hot), 4980 (slow_hot, second run)
     - characterisation 963 to 1024 s from the supply ramp; at slow_hot run0 ran again with gear
   * - wakeup
     - 2618 (typical), 3191 (slow_cold), 2308 (slow_hot), 2408 (fast_hot)
     - second runs at typical and slow_cold, after stops in the ramp under the trapezoidal rule

The clean-clone CI run of commit dfe8122
----------------------------------------

The whole ``.ci/run`` (clone and HOME from mktemp, nothing else on the machine) took 106 minutes
of wall time and 41481 s of user CPU (654% of one core), and ended SIGNOFF FAIL because convert
stopped at slow_cold (design notes, Characterisation operating point at slow_cold). The rows of
nowtel.toml took 5768 s (96 minutes), the planted fault 560 s (caught on settling_final), and the
drawn cells' configurations, beside the rows, ended SIGNOFF PASS. Every other row measured was met.

The rows took 18 minutes longer than the estimate above, for the second runs that the supply ramp
and the new OTA forced. convert at slow_hot lost 403 s in a trapezoidal run0 that stopped late and
then ran it again with gear (2036 s), the last run of the rows to end. The wake-up runs at typical
and slow_cold stopped in the ramp under the trapezoidal rule and completed with xmu=0.45 and gear.
The characterisation at slow_cold failed at its operating point three times.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU of each corner (s)
     - Note
   * - convert
     - 4412 (typical), 4936 (slow_hot), 4333 (fast_hot)
     - slow_cold stopped in the characterisation
   * - wakeup
     - 2635 (typical), 3327 (slow_cold), 2327 (slow_hot), 2426 (fast_hot)
     - second runs at typical and slow_cold
   * - active, powerdown, settling, loop
     - 4511 to 4709, 1745, 2366 to 2547, 899 to 1350
     - ngspice's analysis time, which is wall time under the run's load

The clean-clone CI run of commit 7b8b835
----------------------------------------

The whole ``.ci/run`` took 101 minutes of wall time (/usr/bin/time) and ended SIGNOFF FAIL for the
reasons below: 88 minutes for the rows of nowtel.toml, 11 for the planted fault (settling at four
corners, caught) and under a minute for each drawn cell's configuration (SIGNOFF PASS).

The run started every bench at once (``-j 96``) on a machine with nothing else on it for its first
37 minutes. Two faults were found while it ran. The characterisation deck
stopped at its netlist at every corner (design notes), so the convert runs, 8 of about 100 ngspice
runs, were stopped after 10 minutes of CPU each to free the cores for convert runs of the mended
deck. From then on three convert benches of ``signoff sim`` shared the machine with it. Its wall
time is therefore not that of a quiet whole run; the estimate below is from the CPU that the runs
need.

What the run measured, each figure read from its run folders:

- comparator: 64 runs (16 samples at four corners), 1657 s of CPU in all, 31 s the longest.
- loop, startup and settling: ngspice counts its analysis time in wall time, so for these decks
  only the wall times under the run's load are known (loop 708 to 1208 s, startup 588 to 631 s,
  settling 2378 to 2551 s, against CPU times of about 100 to 240 s, 16 s and 375 to 410 s when the
  same benches ran alone in ``signoff sim``).
- convert, with its two conversion runs and the characterisation in parallel: each conversion run
  had 10 minutes of CPU when it was stopped, about half its need.
- active: the runs at typical and fast_hot completed at about 4400 s of wall time each; the one at
  slow_cold stopped with a too small time step at 1.503 us (design notes).
- powerdown: stopped by its 60-minute limit of wall time at its operating point (design notes).
- wakeup: 4042 to 4727 s of CPU a corner (the bench's own cpu_s, five ngspice runs), under the
  run's load; every corner gave 0.5 us.

Estimate for a whole run
------------------------

From the first CI run of commit e7272db and single runs (``signoff sim``, CPU where the bench
prints it, ngspice's analysis time for decks, loaded machine), a corner and a run at a time:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds each
     - Source
   * - convert
     - two conversion runs, characterisation, trip search, at four corners
     - 1703, 1704, 963, 30
     - typical, first CI run of commit e7272db
   * - wakeup
     - first start and pd in S15, at four corners
     - 1294, 1014
     - slow_hot, the same run; typical and slow_cold ran second runs after stops in the ramp
   * - active
     - one at typical, slow_cold and fast_hot
     - 1463, 1617, 1663
     - this revision, gear integration, after the OTA's 330 uA tail
   * - powerdown
     - one at fast_hot
     - 385
     - this revision
   * - settling, loop, startup
     - one each at four corners
     - about 500, 160, 16
     - this revision (settling and loop), commit 7b8b835 (startup)
   * - comparator
     - 64
     - 26
     - commit 7b8b835
   * - planted fault
     - settling at four corners, after the rows
     - about 500
     -

That is about 620 minutes of CPU for the rows, with about 30 more for the second runs that the
stops in the ramp force. Shared by time on eight cores the rows take about
78 minutes (the model of the Scheduling section, all runs started at once), the fault about 8 more
and the build and tests about 3, so about 89 minutes for the whole run against its budget of 60.
The budget is not met. The whole-macro benches alone need about 540 of the 610 minutes, against
their share of 35 minutes of the machine (280 minutes of CPU). At about 380 s of CPU a simulated
microsecond of the whole macro, that share holds some 44 us over all corners, while the rows ask
for about 85 (eight conversions and a characterisation for convert, a wake-up search and the S15
run for wakeup, at four corners, and the gate-level conversion of active at three, counted
twice). A conversion costs about 12,000 Newton iterations a simulated microsecond whatever the
solver settings tried (Where the CPU goes), so the levers left are the device count (the OTA's
fingers, at most 11% of a whole-macro run) and fewer conversions a corner, which the rows and the
plan's benches do not allow now.
