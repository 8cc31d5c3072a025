# MinWattHarvest

MinWattHarvest is a 915 MHz differential RF energy-harvesting rectifier on IHP SG13G2 for the wake-up receiver of a battery-free sensor radio. Three cross-coupled differential-drive (CCDD) stages are stacked between ground and the output. Stage 1 is always in, and stages 2 and 3 are brought in by bypass switches as the output rises, so that no active stage holds more than about 1.1 V and the reverse leakage of unused stages is kept off the output. Each switch is driven by a charge pump that rides on the switch's own source node, and the controller supplies the gated 4 MHz pump phases through kit inverters. An rhigh sense divider, two instances of one hysteretic comparator, a power-on reset and a SystemVerilog stage-count controller choose the count. The up comparator also drives the shunts across the stages without waiting for the clock: a weak set-current shunt of about 15 uA regulates the output at U3 at count 3, and a hold shunt of about 0.4 mA, gated off at count 3, holds counts 1 and 2 at their up threshold while a stage is added. The main figure is power dynamic range: the span of available input power, within -20 to -3 dBm, over which power conversion efficiency into 100 kOhm stays at or above 20%.

The rectifier core (the three stages, stage 1's coupling and shunts, both stage switches with their drivers, the storage and the match trim) is drawn from the kit's PCells by `layout/rectifier_core.py`, passes the kit's DRC and LVS, and is simulated from its capacitance extraction in every harvester bench. The divider, comparators, bias and reset are still simulated from their schematics with estimated wire loads.

![drawn rectifier core](doc/rectifier_core.png)

The picture is written from the GDS by `layout/picture.py` (`make picture`).

```
         off-chip                        rectifier core                              control rail (vdd)
 50 R  +--[L, Q=30]--+ rfp +-----------------------------------------+ vout --+-- 100 kOhm load
 source|             |-----| stage 3 | isolation, bypass 3, shunt 3  |        |
 (100 R|             | rfn | stage 2 | isolation, bypass 2, shunt 2  |   sense divider
  diff)+--[L, Q=30]--+-----| stage 1 |                      shunt 1  |   tap_up   tap_dn
                           +-----------------------------------------+     |         |
                              ^ switch pumps on the stage nodes            up comparator, down comparator <- vref
                              |                                            |  \ shunt       |   (shared bias)
                              +--- pump phases <- stage-count controller <-+---------------+
                                                   ^ clk 4 MHz   ^ rst_n (power-on reset)
```
## Results

Every transistor figure below comes from `.ci/run` (`signoff run` on `signoff/harvester.toml` and `signoff/rectifier_core.toml`) on a clean clone of commit 46e92ff at the typical, slow_cold and fast_hot corners, with 30 mismatch samples for the offset, except where the run column says otherwise. That run took 3522 s (59 minutes) of wall time on 8 cores with nothing else running. Its harvester verdict is SIGNOFF OPEN: every miss stands in `signoff/pending`, and the pending rows pdr, stress and model_agreement are the only failed items. The rectifier core is simulated from the capacitance extraction of its layout, and the divider, comparators, bias, reset and controller boundary from their schematics. The figure shown is the worst over the corners, and "where" names the corner that set it. The rows pdr, pdr_stretch and model_agreement come from the model, which CI does not run for its cost, so they stand in `signoff/pending`. The drawn core passes the kit's DRC and LVS, and its planted layout fault fails LVS (`signoff run signoff/rectifier_core.toml` in the same run: SIGNOFF PASS).

| row | limit | figure | status | where | source | run |
|---|---|---|---|---|---|---|
| function_tt | at most 0 errors | 0 | met | tt | extracted core, other blocks schematic | CI run of 46e92ff |
| function | at most 0 errors | 0 | met | every corner | extracted core, other blocks schematic | CI run of 46e92ff |
| settling | at most 32 cycles | 17.5 | met | slow_cold | extracted core, other blocks schematic | CI run of 46e92ff |
| loop_stability | at most 0 changes | 0 | met | every corner | extracted core, other blocks schematic | CI run of 46e92ff |
| sensitivity | at least 1 V | 1.090 (fast_hot, input rising from -18 dBm; 1.205 from rest, slow_cold) | met | fast_hot pin_dbm=-13 | extracted core, other blocks schematic | `from_below` of `benches/whole.toml` at fast_hot on b35f129; from rest, CI run of 46e92ff |
| pce_m8 | at least 25 % | 35.98 | met | fast_hot pin_dbm=-8 | extracted core, other blocks schematic | CI run of 46e92ff |
| pce_m3 | at least 20 % | 21.03 | met | fast_hot pin_dbm=-3 | extracted core, other blocks schematic | CI run of 46e92ff |
| pdr | at least 10 dB | 11.02 | met by the model, not in CI | fast_hot, rising input | model on tables of the extracted core | `model/pdr.py` on the tables of the `make model` runs of b35f129 and the `thresholds` bench of 5597144 |
| stress | at most 1.32 V | 2.108 | missed | slow_cold | extracted core, other blocks schematic | CI run of 46e92ff |
| junction | at most 12 V | 3.675 | met | slow_cold | extracted core, other blocks schematic | CI run of 46e92ff |
| offset | at most 5 mV | 2.773 | met | tt, sigma of 30 samples | schematic | CI run of 46e92ff |
| rail_current | at most 4 uA | 2.776 | met | tt | extracted core, other blocks schematic, plus the routed controller's power report | CI run of 46e92ff |
| startup | at most 20 us | 3.77 | met | slow_cold | schematic | CI run of 46e92ff |
| model_agreement | at most 8 % | 1.88 | met where measured, not in CI | slow_cold | model from rest against the whole circuit from rest at -12 dBm, extracted core | the `make model` runs of b35f129 |
| logic_bench | at most 0 failures | 0 | met | no corner | RTL and model in Icarus | CI run of 46e92ff |
| logic_reset | at most 0 outputs | 0 | met | no corner | RTL in Icarus | CI run of 46e92ff |
| flow_violations | at most 0 violations | 0 | met | no corner | routed controller | CI run of 46e92ff |
| flow_slack_slow | at least 0 ns | 0.3323 | met | slow library, 5% derate | routed controller | CI run of 46e92ff |
| flow_slack_fast | at least 0 ns | 0.0769 | met | fast library, 5% derate | routed controller | CI run of 46e92ff |
| pdr_stretch | at least 14 dB (stretch) | 12.72 | missed | tt, rising input | model on tables of the extracted core | `model/pdr.py` on the tables of the `make model` runs of b35f129 and the `thresholds` bench of 5597144 |
| sensitivity_stretch | at least 1 V (stretch) | 0.9103 | missed | tt pin_dbm=-15 | extracted core, other blocks schematic | CI run of 46e92ff |
| core_pce_m8 | at least 25 % | 36.35 | met | fast_hot pin_dbm=-8 | extracted layout | CI run of 46e92ff |

Other figures: the final stage counts at -18, -8 and -18 dBm are 1, 3 and 1 at every corner. PCE at -8 dBm is 38.68, 37.02 and 35.98% and at -3 dBm 22.11, 22.42 and 21.03% at typical, slow_cold and fast_hot. The sensitivity figure is the lower of the output from rest (the row's bench) and the output with the input rising from count 1 (`from_below`): 1.090 (fast_hot, input rising from -18 dBm; 1.205 from rest, slow_cold). From rest at -13 dBm the loop stays at count 3 with 1.390, 1.205 and 1.417 V (`sensitivity`); an input that rises to -13 dBm from count 1 at -18 dBm ends at count 2 with 1.262 V at typical and 1.090 V at fast_hot (`from_below`, `signoff sim` on b35f129, extracted core) and at count 3 with 1.205 V at slow_cold (on 5597144), where count 2 reaches U2. -13 dBm lies in the hysteresis window between counts 2 and 3, where both counts give more than 1.0 V. The stress bench gives 1.721, 2.108 and 1.707 V at typical, slow_cold and fast_hot. In the CI run of 0eff0a9, whose figures lie within 2 mV of these, the worst devices were at typical stage 3's PMOS assist after the clock stop (24.4 us), at slow_cold the flying plates of stage 3's bypass driver at 18.6 us, after a removal to count 1 decided on samples taken before the -8 dBm step (design notes), and at fast_hot the divider's keeper xku1 (gate to source) at the first removal, 3.1 us; reverse junction bias is 3.62, 3.68 and 3.48 V and forward bias 0.92, 0.90 and 0.86 V. The thresholds are U1 0.504 V, D2 0.496 V, U2 1.301 V, D3 1.002 V and U3 3.352 V at typical against vref 0.3 V; the design notes give how they were placed from the per-count tables of the three corners and of the crossing of ff devices, 85 C and the 1.08 V rail, where the model's PDR is 10.91 dB (crossings page).

## Use

Two commands set everything up and run on a fresh machine of this kind (they need the machine's ngspice, Icarus, Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool):

| command | what it does |
|---|---|
| `make run` | builds the controller for Icarus and runs the whole-circuit step test at typical (-18, -8 and -18 dBm), printing the final stage count of each dwell, the settling cycles and the output levels |
| `make test` | what CI runs: builds the controller for Icarus and the drawn core's GDS, extracts the core, writes the stress probes, takes the controller through the OpenROAD flow, runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, side by side, and prints each report whole |

`make sim BENCH=pce CORNER=slow_cold` runs one bench at one corner. `make flow` takes the controller through the kit's OpenROAD flow, and `make model` runs the model bench (per-count tables of the extracted core, the model's PDR and the closed loop at -12 dBm) at the three corners, which CI does not run for its cost. `make fault-core` runs the model bench at typical on a copy carrying the planted core fault. `make layout` draws the rectifier core into `build/gds/`, and `make picture` renders `doc/rectifier_core.png` from it. `make recorded` runs the block and whole-circuit benches whose results the design review records, and `make crossings` runs each block's shortest bench at the crossings of the specified ranges, and the whole circuit and the model bench at the crossing of ff devices, 85 C and the 1.08 V rail. Neither is part of CI.

## Sign-off

The project needs the `signoff` tool. It runs every bench at the typical, slow and fast corners of process, supply and temperature, and the mismatch samples where matching matters, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. A row that is not met yet, and every part of the specification that is not built yet, stands in `signoff/pending` with its measured figure and reason, and CI prints that list. While anything stands there the verdict is SIGNOFF OPEN and no release is cut.

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block, and the levels `rectifier_core` and `harvester` |
| `layout/` | the KLayout script that draws the rectifier core from the kit's PCells, one module a group of blocks, and the picture script |
| `rtl/` | the stage-count controller |
| `model/` | the real-number SystemVerilog model (rectifier tables, divider and comparators, the controller itself), its PDR driver, the logic bench and reset test, and the precharge file of the table runs |
| `flow/` | the controller's OpenROAD flow script, its constraints and its report scripts |
| `benches/` | plain ngspice testbenches, the d_cosim harness of the controller, and the generator of the stress probes |
| `measure/` | PCE, count, settling, trip-point and rail-current measurements (Python with numpy) |
| `tests/` | unit tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configurations of the harvester (kind models) and of the drawn core (kind analog), and the pending list |
| `doc/` | design review, design notes and CPU time |
