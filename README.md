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

This release is the first cut at the typical corner. Every analog block is
hand-written SPICE on the kit's devices, and the clock phases are made by
kit standard cells. The bench drives clk1, clk2, track and rst until the
controller exists.

## 1. Block diagram

```
 vinp, vinn --+--> [bank A] --+                  +--> [selector] --> [comparator hi, +125 mV] --+
              |               +--> [ota, CMFB] --+       ^                                      +--> hi, lo
              |   [bank B] ---+                          |           [comparator lo, -125 mV] <-+
              +----------------------------------------->+ (vin during h10)
 vrefp, vrefn --> [ladder] --> vcm, thp, thn        iref 10 uA --> [bias] --> ota
 clk1, clk2, track, rst --> [phases] --> switch controls, strobe, DAC selects
```

The leaf blocks are `tgate`, `ota`, `bank`, `comparator`, `ladder`, `bias`
and `phases` in `cells/`. `stage` holds the amplifier, both banks, both
comparators, the selector and the reset switches, and `chordcycle` joins the
stage's break pairs with wires and adds the ladder, bias, phases and supply
decoupling.

## 2. Results

The table below gives each row of the specification with the figure of the
last whole sign-off run (`signoff run signoff/chordcycle.toml`, recorded in
the design review, section 3), which ended `SIGNOFF OPEN`. Every figure
comes from the schematic, with junction areas and estimated wire loads.
None comes from an extracted layout or from the model, which do not exist
yet.

| Row | Limit | Figure | Worst case | Status |
|---|---|---|---|---|
| Amplifier DC differential gain | at least 70 dB | 72.9 dB | fast_hot, 105 C | met |
| Amplifier DC differential gain, stretch | at least 78 dB | 72.9 dB | fast_hot, 105 C | missed, pending |
| Differential-mode loop phase margin | at least 60 deg | 71.0 deg | fast_hot, -20 C | met |
| Common-mode loop phase margin, worse loop | at least 50 deg | 65.2 deg | slow_cold, -20 C | met |
| Residue error 60 ns after a full-scale step | at most 0.5 mV | 0.116 mV | slow_cold, -20 C | met |
| Output common-mode error 5 us after the supply ramp | at most 10 mV | 8.7 mV | fast_hot, 105 C | met |
| Sixteen DC inputs, typical corner | at most 4 LSB | 3 LSB | typ, -0.4682617 V | met |
| Sixteen DC inputs, every corner, with the controller | at most 4 LSB | 5 LSB, bench phases | fast_hot, -0.4682617 and +0.4692383 V | pending, controller not built |
| Supply power while converting | at most 2.0 mW | 0.493 mW | typ | met |
| SNDR on the model, with mismatch | at least 56 dB | none | | pending, model not built |
| SNDR on the model, stretch | at least 59 dB | none | | pending, model not built |
| Input-referred noise on the model | at most 300 uV | none | | pending, model not built |
| Model against transistor codes | at most 2 LSB | none | | pending, model not built |
| Controller bench mismatches | 0 | none | | pending, controller not built |
| Controller outputs unknown after reset | 0 | none | | pending, controller not built |
| Controller setup slack, routed | at least 0 ns | none | | pending, flow not built |
| Controller hold slack, routed | at least 0 ns | none | | pending, flow not built |
| Controller detailed-route violations | 0 | none | | pending, flow not built |

The amplifier rows run at all three corners, each at -20 C and 105 C. The
converter without the controller stays within 1 LSB at slow_cold and
within 3 LSB at typical, but at fast_hot the error grows with the input to
5 LSB at either end of the range, a gain error near 1 %.

## 3. Use

The main job converts a few DC inputs at the typical corner and prints
their codes:

    make demo

The tests run the sign-off on each configuration in `signoff/`, whole, and
then the Python tests:

    make test

`signoff` is a tool that the project needs: it must be on the PATH, with
ngspice and the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`). Only its
last line `SIGNOFF PASS` is signed off. Until every row is met, the run ends
`SIGNOFF OPEN`, and `signoff/pending` lists what is still open with its
reason and best figure. CI (`.ci/run`) installs what it uses, runs
`make test` and prints `signoff/pending`.

Longer runs stay out of CI, and their results are recorded in the design
review:

| Target | What it runs |
|---|---|
| `make ron` | switch resistance from 0.35 to 0.85 V at ss, 1.08 V, -20 C, and its plot `doc/plots/ron.png` |
| `make overrange` | conversions at -0.6 V and +0.6 V, which must give codes 0 and 1023 |
| `make budget` | the error and noise budget table |

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks: amp_loop, settle, startup, convert, ron |
| `signoff/` | the configuration, the locked limits and the pending list |
| `budget/` | the error budget in Python |
| `tests/` | pytest tests and their inputs in `tests/cases/` |
| `scripts/` | the phases netlist writer and the Ron plot |
| `doc/` | design review, design failures and plots |
