<!-- ==============================================================================
     README.md : chordcycle, a 10-bit cyclic ADC on IHP SG13G2
     ============================================================================== -->

# chordcycle

chordcycle is a 10-bit, 500 kS/s cyclic analog-to-digital converter for IHP
SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -20 to 105 C). It is the telemetry
converter of an accelerator's power manager. One 1.5-bit stage is reused for
nine residues, two capacitor banks take turns between sampling and
amplifying, and a fully differential two-stage residue amplifier with
cascode Miller compensation closes the loop. Each compensation capacitor
returns from an output to the source of the NMOS cascode on the same side,
so no nulling resistor is needed.

This release draws the capacitor bank beside the amplifier, and every
converter bench simulates Magic's extraction of both, each device's
fingers merged into one instance. Each capacitor is four 218.75 fF units in
a common-centroid array inside a ring of dummies, with its top plates over
a grounded sheet. Each amplify switch couples its top plate to its summing
node through about 4 fF of its own strips, which on the extracted bank
raised the residue error over its row, and a drawn coupling of the same
size to the other side's summing node cancels it. The Miller capacitors are
36.7 um squares, 2.03 pF, so the pole pair sits at 4.1 times the crossover or more. The
model's noise is 174 uV and its SNDR with mismatch 59.48 dB at worst in
the sign-off of section 2. The input pair's and cascode's margins above
saturation stay under their own 40 mV rows at 1.08 V and 105 C, and the
bank's gain against its schematic misses its own 0.01 % row at fast_hot
and -20 C, as section 2 gives. Every analog block is hand-written SPICE on
the kit's devices, the clock phases are made by kit standard cells and a
drawn delay, and the amplifier with its CMFB and the bank are drawn by one
KLayout script each from the kit's PCells. The SystemVerilog controller
sequences each conversion and applies the redundant-bit correction, runs
in the converter bench through ngspice's d_cosim, and goes through the
kit's stock OpenROAD flow. A Python model of errors and noise takes its
parameters from block runs at each corner and mismatch sample. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

```
 vinp, vinn --+--> [bank A] --+                  +--> [selector] --> [comparator hi, +125 mV] --+
              |               +--> [ota, CMFB] --+       ^                                      +--> hi, lo --> [controller] --> code[9:0], valid
              |   [bank B] ---+                          |           [comparator lo, -125 mV] <-+                  |
              +----------------------------------------->+ (vin during h10)                                        | track
 vrefp, vrefn --> [ladder] --> vcm, thp, thn        iref 10 uA --> [bias] --> ota                                  v
 clk1, clk2, rst --> [phases] --> switch controls, strobe, DAC selects <---------------------------------------------+
```

The leaf blocks are `tgate`, `tgate_small`, `ota`, `bank`, `comparator`,
`ladder`, `bias`, `phases` and `delay` in `cells/`, and the controller is `rtl/controller.sv`.
`stage` holds the amplifier, both banks, both comparators, the selector,
the reset switches and the summing-node equalizer, and `chordcycle` joins
the stage's break pairs with wires and adds the ladder, bias, phases and
supply decoupling.

Each bank loads the comparator decisions into registers of its own as its
amplify phase starts and releases its DAC switches with the main phase,
after the sampling bank's top plates have opened. Between the main phases,
while neither bank closes the loop, the equalizer shorts the amplifier
inputs.

## 2. Results

The table below gives each row of the specification with the figure of
the sign-off of this release (`signoff run signoff/chordcycle.toml`, run by
`.ci/run` on 3f78a03 and recorded in the design review, section 9.4),
which ended `SIGNOFF OPEN`: every row of the specification is met, and only
the two margin rows of the project's own, on the pending list, failed. The
amplifier and both banks in every converter bench are Magic's extractions
of `layout/ota.py` and `layout/bank.py` with each device's fingers merged,
and the other blocks are schematics with junction areas and estimated wire
loads. The command labels such rows "on the schematic", since not every
block is drawn. The model's rows come from the Python model with its
parameters from block runs at the same corner and sample, and the noise is
an estimate from .noise plus kT/C. The [datasheet](doc/datasheet.rst) gives
each row with its source and run.

| Row | Limit | Figure | Worst case | Status |
|---|---|---|---|---|
| Amplifier DC differential gain, extracted | at least 70 dB | 72.9 dB | slow_cold, 105 C | met |
| Amplifier DC differential gain, stretch, extracted | at least 78 dB | 72.9 dB | slow_cold, 105 C | missed, pending |
| Differential-mode loop phase margin, extracted | at least 60 deg | 70.3 deg | fast_hot, -20 C | met |
| Common-mode loop phase margin, worse loop, extracted | at least 50 deg | 57.9 deg | slow_cold, -20 C | met |
| Residue error 60 ns after a full-scale step, extracted | at most 0.5 mV | 0.181 mV | slow_cold, 105 C | met |
| Output common-mode error 5 us after the supply ramp, extracted | at most 10 mV | 8.1 mV | slow_cold, 105 C | met |
| Sixteen DC inputs, typical corner, with the controller, extracted | at most 4 LSB | 1 LSB | typ, 0.3442383 V | met |
| Sixteen DC inputs, every corner, with the controller, extracted | at most 4 LSB | 1 LSB | typ, 0.3442383 V | met |
| Supply power while converting, extracted | at most 2.0 mW | 0.643 mW | typ | met |
| SNDR on the model, -1 dBFS, with mismatch | at least 56 dB | 59.48 dB | fast_hot, sample 2 | met |
| SNDR on the model, stretch | at least 59 dB | 59.48 dB | fast_hot, sample 2 | met |
| Input-referred noise on the model, estimate | at most 300 uV | 173.6 uV | fast_hot | met |
| Model against transistor codes, extracted | at most 2 LSB | 1 LSB | typ, 0.2817383 V | met |
| Controller bench mismatches | 0 | 0 | 146 cases | met |
| Controller outputs unknown after reset | 0 | 0 | | met |
| Controller setup slack, routed | at least 0 ns | 18.764 ns | slow Liberty | met |
| Controller hold slack, routed | at least 0 ns | 0.174 ns | fast Liberty | met |
| Controller detailed-route violations | 0 | 0 | | met |

The amplifier rows run at all three corners, each at -20 C and 105 C, the
converter and model rows at all three corners, and the controller rows
once, since no analog corner bears on them.

The drawn amplifier and the drawn bank are also signed off alone
(`signoff run signoff/ota.toml`, which ended `SIGNOFF PASS`, and `signoff
run signoff/bank.toml`, which ended `SIGNOFF OPEN` on its pending gain
row), each with zero DRC errors and an LVS match. The table below gives
their rows and the rows of the project's own configuration, with limits
from the error budget.

| Row | Limit | Figure | Worst case | Status |
|---|---|---|---|---|
| Amplifier alone with its CMFB, DC gain, extracted | at least 70 dB | 73.2 dB | slow_cold, 105 C | met |
| Stage gain error of the extracted bank beyond the schematic bank's | at most 0.01 % | 0.016 % | fast_hot, -20 C | missed, pending |
| Residue error at the sampling instant, sixteen inputs, extracted | at most 0.85 mV | 0.82 mV | fast_hot, 0.1567383 V | met |
| Comparator trip point, +125 mV, three sigma of 15 samples | within 45 mV | 34.8 mV | slow_cold | met |
| Comparator trip point, -125 mV, three sigma of 15 samples | within 45 mV | -39.1 mV | slow_cold | met |
| Amplifier input-referred offset, three sigma of 20 samples, extracted | within 10 mV | -4.6 mV | slow_cold | met |
| Cs/Cf ratio error, sigma of 10 samples, extracted | at most 0.0775 % | 0.031 % | fast_hot | met |
| Input pair's Vds above saturation in the stage, extracted | at least 40 mV | 13.3 mV | slow_cold, 105 C | missed, pending |
| NMOS cascode's Vds above saturation in the stage, extracted | at least 40 mV | 10.7 mV | slow_cold, 105 C | missed, pending |

## 3. Use

The main job converts five DC inputs at the typical corner and prints a
table of input, code and ideal code, in about two minutes on five cores:

    make demo

The tests run the sign-off on each configuration in `signoff/`, whole, and
then the Python tests:

    make test

`signoff` is a tool that the project needs: it must be on the PATH, with
ngspice, Icarus Verilog (13, with the libvvp that ngspice's d_cosim
loads), KLayout, Magic, Netgen, Yosys, OpenROAD with OpenROAD-flow-scripts
in `$FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 kit in
`$PDK_ROOT` (default `/opt/pdk`). Python needs numpy, and the plot
targets install matplotlib themselves. Only its last line `SIGNOFF PASS` is signed off. Until every row is met, the run ends
`SIGNOFF OPEN`, and `signoff/pending` lists what is still open with its
reason and best figure. CI (`.ci/run`) installs what it uses, runs
`make test` and prints `signoff/pending`.

Longer runs stay out of CI, and their results are recorded in the design
review:

| Target | What it runs |
|---|---|
| `make layout` | draws `build/gds/ota.gds` and `build/gds/bank.gds`, measures LU.b and the wide-metal spacing rules on them, extracts each with Magic and merges each device's fingers into `build/extracted/ota_merged.spice` and `build/extracted/bank_merged.spice`, the netlists that every bench simulates (also the first step of `make test`) |
| `make drawing` | the drawing and the rule measurement alone |
| `make layout-plot` | the layout plots `doc/plots/ota_layout.png` and `doc/plots/bank_layout.png` |
| `make controller` | compiles the controller for d_cosim (also a step of `make test`) |
| `make controller-bench` | the controller's self-checking bench and reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow, with its slacks and route violations |
| `make records` | the model at every corner, nominal and ten mismatch samples: SNDR, INL and DNL, untrimmed offset and gain error, and the plots `doc/plots/spectrum.png`, `linearity.png` and `residue.png` |
| `make residue-curve` | the stage's residue at eleven levels for each decision at typ, slow_cold and fast_hot without mismatch, written to `model/residue_curve.csv` with the sha256 of its sources for the model, about 3.5 CPU-minutes in three parallel runs. Run it and commit the file after any change to the stage's cells, since a test fails on an older curve |
| `make crossings` | amp_loop, settle, startup and convert at the eight corner crossings of `signoff/crossings.toml` |
| `make mismatch` | convert with mismatch at three seeds and three inputs at typ, and the converter's untrimmed offset and gain error |
| `make ron` | switch resistance from 0.35 to 0.85 V at ss, 1.08 V, -20 C, and its plot `doc/plots/ron.png` |
| `make overrange` | conversions at -0.6 V and +0.6 V, which must give codes 0 and 1023 |
| `make noise-contributors` | the held residue's noise at fast_hot on the schematic, ranked by silencing one group of devices at a time |
| `make budget` | the error and noise budget table, from this release's measured inputs in `budget/measured.toml` |
| `make phases` | the phases block's edges and non-overlaps against its loads at the three corners and both temperature ends |
| `make counts` | runs, analysis time, Newton iterations and MOSFET instances per bench of the last converter and bank sign-offs |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | the amplifier's and the bank's layout scripts, the rule script and the plot script |
| `benches/` | ngspice decks: amp_loop, settle, startup, convert, comparator_trip, amp_offset, stage_gain, residue_curve, tracking, ota_gain, phases, ron, and the bank's command bench bank_gain |
| `model/` | the Python model, its command bench, the convert bench that runs it beside the transistors, the records and the stage's measured residue curve |
| `rtl/` | the controller in SystemVerilog |
| `flow/` | the controller's OpenROAD flow script and its constraints |
| `signoff/` | the configurations, the locked limits and the pending list |
| `budget/` | the error budget in Python and its measured inputs |
| `tests/` | pytest tests, the controller's Icarus benches and their runner, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `scripts/` | the phases netlist writer, the extraction's finger merge, the controller's case writer, the residue curve writer, the converter error fit, the noise ranking, the Ron plot and the CI counts |
| `doc/` | datasheet, design review, design failures and plots |
