Drawn MDAC
==========

The MDAC's three leaf cells, nowtel_ota, nowtel_cmfb and nowtel_caparray, are drawn by one KLayout
script, ``layout/mdac.py``, from the kit's PCells (SG13_dev nmos, pmos, rsil, cmim, ptap1, ntap1).
``make layout`` writes ``build/layout/CELL.gds``, and ``layout/snapshot.py`` makes the pictures
``doc/CELL.png``. The wires between the three cells stay estimated in nowtel_mdac.

Scheme
------

Every cell is two rows of devices around a channel of Metal4 tracks, one track a net. Each terminal
reaches its track on a straight Metal3 stub, and the lower row's stubs use other columns than the
upper row's, so no router is needed. Within a device, gates are joined by a poly bar and Metal1
above the active, one set of strips by a Metal1 bar below it, and the other set by a Metal2 bar
across it.

- The input pair, the fold sinks and the PMOS pairs of the NMOS-cascode boosters are drawn as
  common-source devices with interdigitated fingers (A BBAA ... BBA, or A B for the boosters), A's
  gates contacted above the active and B's below.
- The four rsil bars between the boosters and the cascode gates (1 um by 2 um) stand upright, each
  in the lower row beside its booster and with a tap of its own, since a bar between two taps
  would put the booster loads more than 20 um from either. Each end sits on a Metal1 strip across
  the element, so the two ends reach their tracks on separate columns.
- In every common-source pair the source stub runs between the two drain stubs, so foldp and foldn
  do not run side by side across the channel.
- The 32 capacitor units of both pairs form an 8 by 4 common-centroid array inside a ring of 28
  dummies, whose plates are both on vss. Each side of each pair holds two mirrored columns, and in
  the second of them Csa and Csb change places.
- The 18 bootstrapped switches are instances of one nowtel_bootswitch subcell, whose ports run into
  a free gap at its right where the stubs of the caparray land.
- Devices longer than 20 um are split into parallel parts with taps between them (LU.a, LU.b), and
  the schematics keep their sizes, since LVS merges parallel devices.
- The caparray and bootswitch layouts take their switches from the schematics, so ``make layout``
  rebuilds them when those files change.

Results
-------

Each cell has a configuration of kind analog (``signoff/CELL.toml``) with the macro's four
corners, DRC, LVS, extraction and one row of its own. The figures below are from extracted layouts,
from ``signoff run -j 1 signoff/CELL.toml`` on the layouts of commit 4024c08, except the OTA's,
which come from the same command on the layout of commit 60894d7.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring
     - Own row
     - Worst figure
     - Run
   * - nowtel_ota
     - 37,002 um2
     - 1,086 fF
     - phase margin in unity-gain feedback with 1.6 pF a side, >= 60 deg
     - 71.8 deg at slow_cold
     - 70 s
   * - nowtel_cmfb
     - 6,507 um2
     - 220 fF
     - common-mode settling to 1 mV after a 50 mV step, <= 1500 ns
     - 1333 ns at fast_hot
     - 128 s
   * - nowtel_caparray
     - 206,665 um2
     - 3,121 fF
     - departure of (Cs + Cf)/Cf from 2, <= 0.5%
     - 0.26% at fast_hot
     - 105 s

Each configuration also plants one layout fault from ``tests/faults/``, and LVS catches all three.
The caparray's configuration has a second row, dac_level, which holds each side's DAC level within
1% of d Vref, measured in two AC runs of the array. It catches the circuit fault
caparray_unmirrored_csb, which leaves the n side of pair A without its DAC step. In
``signoff run -j 2 signoff/nowtel_caparray.toml`` on the layouts of commit 6914536 (extracted), the
row gave 0.19 to 0.23% over the four corners and the fault 100.2% at each, in 44 s for the four
runs of the patched copy, against about 500 s of CPU a corner for the settling bench that caught it
before.

The macro's benches
-------------------

With the three layout keys in ``signoff/nowtel.toml``, the settling and loop benches simulate the
extracted cells and the estimated wires of nowtel_mdac. The extracted figures come from
``signoff sim signoff/nowtel.toml BENCH --corner CORNER`` on the layouts of commit 4024c08, and the
schematic ones from the CI run of commit b5b7f0e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, schematic
     - Settling, extracted
     - ota_phase_margin, extracted
     - cm_phase_margin, extracted
   * - typical
     - 19.5 ns
     - 24.8 ns
     - 84.2 deg
     - 89.8 deg
   * - slow_cold
     - 27.5 ns
     - 34.9 ns
     - 86.1 deg
     - 73.4 deg
   * - slow_hot
     - 27.1 ns
     - 32.8 ns
     - 84.8 deg
     - 88.9 deg
   * - fast_hot
     - 29.7 ns
     - 27.0 ns
     - 85.1 deg
     - 98.1 deg

Settling at slow_cold meets its 35 ns with 0.07 ns to spare, 7.4 ns slower than the schematic.

The booster outputs now reach the cascode gates through the rsil bars, and the loop bench breaks
each booster loop there. On the layout of commit 06713e0, the same command gives the figures
below. The slow_hot and fast_hot rows of the table above have not been rerun on it.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - typical
     - slow_cold
   * - ota_phase_margin
     - 84.7 deg
     - 86.6 deg
   * - cm_phase_margin
     - 91.1 deg
     - 74.9 deg
   * - booster_np_margin, booster_nn_margin
     - 76.7 and 76.6 deg
     - 76.0 and 76.1 deg
   * - booster_pp_margin, booster_pn_margin
     - 65.9 and 66.3 deg
     - 66.9 and 67.3 deg
   * - settling
     - not rerun
     - 32.9 ns

With the bars, their taps and four more tracks, the cell grows from 31,280 to 35,779 um2.
Settling at slow_cold went from 34.9 to 32.9 ns with the bars, and the layout of commit 4024c08
with its schematic still gives 34.9 ns in the same tree. The bench's settling times differ from
one another in whole steps of 0.5 ns (32.43, 32.93 and 34.93 ns in these runs), so a small change
in the loop can move them by a step or more. What in the bars gains the 2 ns is not traced yet.
At slow_hot, with the first OTA layout, the extracted OTA and CMFB alone added 4.7 ns and the
caparray another 0.5 ns. The OTA's fold nodes carry most of its wiring (see the design notes).

The NMOS-side boosters now run at 40 uA with 4u/1u pairs and 4u/3u loads, and the tail and the fold
sinks at 330 and 300 uA (see the design notes). The tail mirror's three parts grow from 9 to 11
fingers and each sink group from 9 to 10 fingers a device, which widens the OTA to 37,002 um2. On
the layout of commit 60894d7, ``signoff sim signoff/nowtel.toml BENCH --corner CORNER`` gives the
figures below, with the OTA, CMFB and caparray extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - settling
     - 25.9 ns
     - 32.9 ns
     - 28.0 ns
     - 20.3 ns
   * - settling_final
     - 0.30%
     - 0.21%
     - 0.47%
     - 0.80%
   * - ota_phase_margin
     - 82.6 deg
     - 85.4 deg
     - 83.2 deg
     - 81.9 deg
   * - differential crossover
     - 42.2 MHz
     - 37.0 MHz
     - 33.5 MHz
     - 46.7 MHz
   * - cm_phase_margin
     - 84.2 deg
     - 71.0 deg
     - 83.2 deg
     - 90.3 deg
   * - booster_np_margin, booster_nn_margin
     - 82.6 and 82.3 deg
     - 84.0 and 83.5 deg
     - 85.4 and 85.2 deg
     - 90.3 and 90.2 deg
   * - booster_pp_margin, booster_pn_margin
     - 65.8 and 65.7 deg
     - 66.6 and 66.6 deg
     - 68.5 and 68.5 deg
     - 65.7 and 65.6 deg
   * - startup
     - 0.241 us
     - 0.282 us
     - 0.290 us
     - 0.216 us

Slow_cold is now the slowest corner, with 2.1 ns to spare.

Not drawn as planned
--------------------

- The NMOS input pairs of the PMOS-cascode boosters (1 um fingers) are drawn as two plain devices,
  since the three Metal2 bars of an interdigitated pair need fingers of at least 1.44 um.
- The caparray is about 1 mm wide, since every one of its devices takes its own slot in one of the
  two rows. Wire resistance is not extracted.
