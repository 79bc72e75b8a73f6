CPU time
========

Every ngspice run uses one thread. The whole macro holds about 1500 PSP transistors with the
sequencer in d_cosim, and about 2800 with the synthesised sequencer, so the benches that simulate it
set the CI time.

Measured runs
-------------

The figures below were read from single runs on this machine, most of them while other runs shared
its eight cores, so they are upper bounds on the CPU time of a quiet run.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
     - Source
   * - One whole-macro conversion with wake-up, typical, tmax 1 ns, every node saved
     - 2.1 us
     - 277 s
     - ``signoff sim`` of a development bench, alone on the machine
   * - The same deck, first 300 ns, tmax 0.2 ns, reltol 1e-4, gear
     - 0.3 us
     - 179 s
     - the same, before the options were changed
   * - The same 300 ns, tmax 1 ns, reltol 1e-3, xtrtol 7
     - 0.3 us
     - 35 s
     - the same, with the options now in signoff/nowtel.toml
   * - settling, typical, tmax 0.1 ns
     - 2.4 us
     - 655 s
     - ``signoff sim signoff/nowtel.toml settling --corner typical``; the bench now uses 0.5 ns
   * - comparator trip search, one sample
     - 27 transients
     - 22 s
     - the comparator bench
   * - loop, slow_cold
     - AC and a short transient
     - 24 s
     - ``signoff sim``
   * - startup, slow_cold
     - 1 transient
     - 16 s
     - ``signoff sim``
   * - active, typical, synthesised sequencer
     - 3.7 us
     - over 17 min
     - whole CI run below, read while it ran

Two option changes gave the largest saving. XSPICE devices make ngspice reduce trtol to 1, which
multiplies the time steps, and ``xtrtol=7`` keeps the usual value. reltol=1e-3 with the
trapezoidal rule took 2154 time points where reltol=1e-4 with gear took 4117 for the same 300 ns,
and a maximum step of 1 ns cut them to 574. No run compared the codes under both settings.

Whole CI run
------------

The CI run of commit d2134d1 on a clean clone took 94 minutes in all: 75 for the specification
rows (4523 s of wall time for the spec check of ``signoff run``) and 18 (1101 s) for the planted
fault, which reruns convert at typical. Two other block simulations shared the machine for most of
it. That is within the 120-minute limit of a landing, and over three times the 30-minute aim.

The CI run of commit b5b7f0e on a clean clone, alone on the machine's eight cores, took 82 minutes
in all: 4206 s (70 minutes) for the specification rows and 692 s (11.5 minutes) for the planted
fault. Its active runs were last to finish, and ps read 22 minutes of CPU for the one at typical
about ten minutes before it ended. The five wake-up runs at slow_hot each stopped at 168.9 ns and
ran again with gear integration (design notes). It is the latest whole run; it is within the
120-minute limit of a landing and still well over the 30-minute aim.

The CI run of commit 0c6b18e took 4483 s (75 minutes) in all and ended SIGNOFF FAIL; only the tail of
its output was read, so its split between benches is not known. Rerun alone at slow_cold, the
wakeup bench stopped with 'Timestep too small' (design notes); with the fix it took 14.6 minutes of
wall time with four ngspice runs at once (41 minutes of CPU), and slow_hot and fast_hot took 14.1
and 13.8 minutes. Those three runs used rshunt alone; the options now also damp the trapezoidal
rule (xmu=0.49), and the hub's sources ramp with the supply (design notes).

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated per corner
     - CPU per corner, as read in that run
   * - active (synthesised sequencer, 3.7 us)
     - 3.7 us
     - 20 to 22 min at slow_cold and fast_hot; typical passed 30 min of wall time and was stopped
   * - convert (four runs of three conversions)
     - 4 x 3.7 us
     - about 8 min a run, 32 min in all
   * - wakeup (four runs and the pd-in-S15 run)
     - 9 us in all
     - about 25 min
   * - settling
     - 1.8 us
     - about 5 min
   * - comparator, 16 samples
     - 27 transients a sample
     - about 22 s a sample
   * - powerdown, loop, startup
     - 2 us, AC, 1 transient
     - a few minutes together

The active bench costs most, because its synthesised sequencer adds about 1300 transistors to the
whole macro. After that run the bench's time limit went to 90 minutes, and convert runs up to four
of its runs at once, so the fault's rerun takes one round of runs instead of two. The 30-minute aim
needs fewer time points, most of which the digital edges cause, and a shorter active bench.
