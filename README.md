# NOWTEL

NOWTEL is a hard macro for the telemetry hub: a 10-bit, 1 MS/s fully differential cyclic ADC on
IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and -20 to 110 C. It wakes from
power-down, converts a burst of on-die voltage and temperature sense points, and sleeps again.
One 1.5-bit stage is used twelve times a conversion. Two bottom-plate-sampled capacitor pairs
alternate around a folded-cascode OTA, so one pair amplifies while the other samples the residue.
The redundant decisions are weighted digitally, and the weights are to be found by accuracy
bootstrapping (Soenen and Geiger, "An Architecture and An Algorithm for Fully Digital Correction
of Monolithic Pipelined ADC's", Section VI).

```
 inp, inn ──┬──► caparray (pairs A, B, bootstrapped switches) ◄──► OTA + CMFB ──► residue
            │        ▲ refp/refn DAC, Vfix            ▲ vcmi                       │
            │        │                                 │                            ▼
            └──► comparators hi, lo (input mux) ◄──────┴────────────────────────────┘
                     ▲ ladder taps (vcm +/- Vref/8)    │ decisions h, l
 refp, refn ─► ladder                                  ▼
 clk ─► clock gate ─► phase generator ─► switch drivers ◄── sequencer ◄── sample, rst, cal
 pd  ─► bias (constant-gm, rppd, start-up, clamps) ─► vbn vbnc vbp vbpc vbcm vcmi
 pd  ─► header ─► vddl (clock gate, phases, drivers, sequencer), iso and lrst from its power-good detector
 weight table ─► retention array on vdd, kept through power-down
```

## Results

The OTA, CMFB and capacitor array are drawn and extracted (capacitance only); every other block is
simulated from its schematic with estimated wire loads. The column of this revision holds the
extracted cells wherever a bench holds them (convert, active, powerdown, settling, loop), and the
schematic column gives the first landing (CI run of commit b5b7f0e, doc/results.md) for
comparison. Unless the run column says otherwise, a figure comes from the clean-clone CI run of
commit 81448f9 (doc/cpu.rst), and the worst corner is named. Every convert run in it completed
without a fallback integration. Rows that are not met, and parts not built yet, are listed in
signoff/pending.

| Row | Limit | Schematic (b5b7f0e) | This revision | Worst corner | Run | Status |
|---|---|---|---|---|---|---|
| convert_typical, convert: code error, 8 DC inputs | <= 4 LSB | 2.04, 2.24 LSB (fast_hot) | 0.8 LSB | slow_hot, fast_hot (0.52 LSB at typical and slow_cold) | convert, three DC inputs and the reference in run one, four from 1.0 us after the second release in run two | met |
| model_agreement | <= 2 LSB | 9.1 LSB (fast_hot) | 0.312 LSB | slow_cold | convert (0.062 LSB at typical, 0.25 at slow_hot, 0.125 at fast_hot) | met |
| wakeup | <= 1.0 us | 0.5 us | 0.58 us | every corner | convert, run one: pd falls 1 ns after the fifth rising clock edge, once the power-on reset has ended, and +0.9 FS converts from 0.58 us after that release against the same input at the end of the run | met, stretch missed |
| pd_abandons_conversion, pd_next_conversion_valid (own rows) | 0 stale, 1 valid | 0, 1 | 0, 1 | every corner | convert, run two: pd in S15, released 0.2 us later | met |
| pd_current | <= 3 uA | 4.61 uA | 2.94 uA | fast_hot | powerdown (schematic, extracted MDAC): the weight table written through its strobe and held, periods 25 and 26; header 0.97, table 0.70, MDAC 0.46, isolation gates 0.45, comparators 0.17, power-on reset 0.14, bias 0.06 uA | met |
| active_current | <= 1.1 mA | 0.74 mA | 0.852 mA | typical | active from a supply ramp, with gear integration | met |
| settling | <= 35 ns | 29.7 ns (fast_hot) | 32.9 ns | slow_cold | settling (20.3 ns at fast_hot); crossed corners in doc/crossed.md | met |
| settling_final (own row) | <= 1% | | 0.80% | fast_hot | settling | met |
| ota_phase_margin | >= 55 deg | 82.7 deg | 81.9 deg | fast_hot | loop | met |
| cm_phase_margin | >= 45 deg | 71.9 deg | 71.0 deg | slow_cold | loop | met |
| booster_*_margin (own rows) | >= 60 deg | | 65.6 deg | fast_hot (PMOS-side booster) | loop | met |
| startup | <= 1.0 us | 0.243 us | 0.290 us | slow_hot | startup | met |
| comparator_offset, 16 samples | <= 60 mV | 21.6 mV | 21.6 mV | fast_hot | comparator | met |
| convert_gates (own row), synthesised sequencer | <= 4 LSB | 3.8 LSB | 0.2 LSB | every corner of the row | active with gear integration at typical, slow_cold and fast_hot | met |
| por_threshold, por_hysteresis (own rows) | 0.80 to 0.95 V, >= 50 mV | | 0.821 to 0.871 V, 69.3 mV | fast_hot | por: the rising trip on a 1 ms ramp and the level at which por is asserted again on a falling supply | met |
| por_duration_min, por_duration_max (own rows) | 100 to 500 ns | | 13.7 to 746 ns | slow_cold (100 us ramp), fast_hot (300 us ramp) | por: the time por stays asserted after vdd crosses the trip, ramps of 20 ns, 1, 10, 30, 100 and 300 us and 1 ms; 180 to 462 ns on 20 ns, 10 us and 1 ms | missed, 2 of 3 attempts outside the design (doc/design_notes.rst) |
| por_current (own row) | <= 0.2 uA | | 0.136 uA | fast_hot | por | met |
| held_value, held_before_strobe (own rows) | <= 0.25 mV | | 1.72 mV, 1.85 mV | slow_hot, fast_hot | convert, worst at S20 before the largest input step; a third attempt outside the design in doc/design_notes.rst | missed, attempt 3 unfinished |
| retention | 0 bit errors | | 0 | every corner | retention: the whole array with the sequencer through two power-downs, ramps of 20 ns, 10 us and 1 ms, pd steps across a commit edge and three release states on one word; 0.3 pF in the header hold iso asserted while vdd ramps | met |
| sndr, inl, logic rows | | | | | | not built yet |

A sample strobe is taken only once the sequencer has left reset after a pd release. An earlier
strobe is ignored, and no output flags it. lrst falls at the third rising clock edge after the
release, since the power-good detector counts its decisions from the second, and the sequencer
ignores the strobe for two more edges. In convert and active pd falls 1 ns after a rising clock
edge, and the strobe on the sixth rising edge after that is taken at every corner. With the earlier
reset, whose lrst fell one edge sooner, a release at a falling clock edge lost one more edge in a
run outside CI (the fifth edge ignored at typical, slow_hot and fast_hot, the sixth taken at every
corner). That case has not been run with the present header, so the first strobe after a release
should come on the seventh rising clock edge after pd falls, or later.

The three drawn cells pass DRC, LVS and their own rows in their configurations (doc/layout.rst).
doc/results.md holds the figures of the last complete whole run at every corner (commit b5b7f0e, all
schematic), doc/cpu.rst the CPU time of each bench, doc/design_review.rst the review of the plan,
and doc/design_notes.rst the design failures met so far with their causes and fixes.

## Use

Two commands do all set-up:

| Command | What it does |
|---|---|
| `make` | Builds the sequencer for co-simulation and converts one DC input (+0.26 V) on the whole macro at typical, 0.58 us after a wake-up from the supply ramp, as the first run of convert does. It shows the simulated time while ngspice runs, prints the raw and output codes beside the ideal code, and fails unless the conversion is flagged valid. For commit 4a95975 it took 248 s with the cells already built, on a machine shared with other runs (raw code 4259, code 266 against 266.24); a fresh clone also draws the cells and builds the sequencer |
| `make check` | Installs the Python packages that the tests import, draws the MDAC cells, runs the tests (Python, the sequencer's Icarus bench, the gate-netlist check) and `signoff run` on each configuration in signoff/, then prints signoff/pending. The whole CI run took 28 to 37 minutes in five runs on an idle 8-core machine before the power-on reset and the retention bench joined it, and 61 minutes for commit da0b4eb (doc/cpu.rst) |

The project needs these tools on the PATH: ngspice 45 with its Verilator script (vlnggen),
Verilator and g++ for the sequencer's co-simulation, Icarus Verilog for the sequencer's bench,
Yosys with read_slang, KLayout with the kit's PCells for the drawn cells, Python 3 with numpy,
and `signoff`, the sign-off command of this machine. `signoff` judges the benches against the
locked limits in signoff/nowtel.limits.toml, and each drawn cell in its own configuration.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

Longer records are make targets outside CI:

| Command | What it records |
|---|---|
| `make convert` | The whole convert bench at typical: both runs, the characterisation and the model, about 45 CPU-minutes on three cores. `signoff sim` exits non-zero while the held rows are missed |
| `make switches` | On-resistance of each switch type from 0.25 to 0.85 V at slow_cold (doc/switch_ron.csv, doc/switch_ron.png) |
| `make cosim-repeat` | 50 runs of the co-simulated sequencer, to show that none hangs (doc/cosim_runs.csv) |
| `make crossed` | Each block's shortest bench at the crossings of process, supply, temperature and passives (doc/crossed.md) |
| `make layout` | The drawn MDAC cells in build/layout/ (doc/layout.rst, doc/nowtel_*.png) |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a file: the leaf blocks (header and retention array among them), nowtel_mdac, nowtel_core (the converter) and nowtel (the converter and the retention array), and the sequencer's gate netlist |
| layout/ | The KLayout script that draws nowtel_ota, nowtel_cmfb and nowtel_caparray, and its picture script |
| rtl/ | nowtel_sequencer.sv |
| tb/ | The sequencer's self-checking Icarus bench |
| benches/ | ngspice decks and command benches, with their Python measurements |
| model/ | Code assembly, the uncalibrated cyclic model and the stage laws of its block characterisation |
| flow/ | Synthesis of the sequencer to sg13g2 cells and its SPICE netlister |
| signoff/ | The macro's configuration, one configuration for each drawn cell, the locked limits and the pending list |
| tests/ | pytest tests, planted faults |
| doc/ | Design review, design notes, layout notes, CPU table, results |
