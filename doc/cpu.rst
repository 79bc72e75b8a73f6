CPU time
========

Every ngspice run uses one thread. Most of the CPU goes to the kit's standard cells at transistor
level: the phase generator alone (about 40 cells behind the hub's buffers) costs about 34 s of CPU a
simulated microsecond at typical, the drivers more, and the sequencer's gate netlist more than
doubles the cost of a whole-macro microsecond. The analog blocks are a small share.

Scheduling
----------

``make check`` runs ``signoff run -j 96`` on each configuration, so every corner and sample of every
bench starts at once and the eight cores are shared by time. With one worker a core, the command
benches (convert and wakeup, which start three and four ngspice runs each) held every worker for the
first hour, and the long single runs that come later in the order of the rows (powerdown, active at
slow_cold and fast_hot) then started last and set the wall time on their own. Started together,
every run finishes close to the total CPU divided by eight. The first clean-clone run of commit
40f7566, with one worker a core, was stopped after 21 minutes for this reason, when only convert
and wakeup had started.

Changes in this revision
------------------------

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

- A maximum time step of 3 ns in place of 1 ns in the active deck stopped with a too small time
  step at 6 ns, on node refp during the supply ramp, while the same deck ran with 1 ns. The
  options stay as they are.
- ``.option klu`` and ``.option sparse`` took 32.5 and 33.7 s of CPU against 34.0 s with the default
  solver on 1 us of the phase generator deck.
- Starting convert and active awake from an operating point was not tried. The capacitor plates,
  the CMFB capacitors and the comparator latches have no DC path in the switched circuit, so the
  operating point would not hold the state of a running macro.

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

From the single runs measured in this revision (``signoff sim``, loaded machine unless said):
convert about 2 x 17 minutes and 12 for the characterisation a corner, wakeup about 30 minutes a
corner, active 20 minutes a corner at three corners, powerdown 34 minutes, settling 7 minutes a
corner, loop 2 to 4 minutes a corner, comparator 28 minutes in all, startup, the drawn cells and
the fault (settling at four corners) about 35 minutes together. That is about 480 minutes of CPU, or
60 minutes of eight cores perfectly shared, against a budget of 60 minutes for the whole run. Even
started together the runs do not meet it: the whole-macro benches need about 360 of the 480 minutes,
against their share of 35 minutes of the machine (280 minutes of CPU). The next cuts to study are
the characterisation (12 minutes against its 2-minute share), the wake-up search (five runs of up to
4.3 us a corner) and the powerdown deck, whose logic rail at 0 V costs about 2400 s of CPU a
simulated microsecond.
