Design notes
============

Each design failure met so far, with its cause and fix. Figures are from the schematic unless a
note says otherwise.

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
