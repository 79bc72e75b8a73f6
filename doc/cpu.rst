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

See the section below, written from the run that produced doc/results.md.
