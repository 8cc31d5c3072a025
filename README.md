# MinWattHarvest

MinWattHarvest is a 915 MHz differential RF energy-harvesting rectifier on IHP SG13G2 for the wake-up receiver of a battery-free sensor radio. Three cross-coupled differential-drive (CCDD) stages are stacked between ground and the output. Stage 1 is always in, and stages 2 and 3 are brought in by bypass switches as the output rises, so that no active stage holds more than about 1.1 V and the reverse leakage of unused stages is kept off the output. An rhigh sense divider, two instances of one hysteretic comparator, a power-on reset and a SystemVerilog stage-count controller choose the count. The main figure is power dynamic range: the span of available input power, within -20 to -3 dBm, over which power conversion efficiency into 100 kOhm stays at or above 20%.

```
         off-chip                        rectifier core                              control rail (vdd)
 50 R  +--[L, Q=30]--+ rfp +-----------------------------------------+ vout --+-- 100 kOhm load
 source|             |-----| stage 3 | isolation, bypass 3, shunt 3  |        |
 (100 R|             | rfn | stage 2 | isolation, bypass 2, shunt 2  |   sense divider
  diff)+--[L, Q=30]--+-----| stage 1 |                      shunt 1  |   tap_up   tap_dn
                           +-----------------------------------------+     |         |
                              ^ bypass drivers pumped from clk             up comparator, down comparator <- vref
                              |                                            |  \ shunt       |
                              +--- on2, on3 <---- stage-count controller <-+---------------+
                                                   ^ clk 4 MHz   ^ rst_n (power-on reset)
```

## Results

RESULTS_TABLE

## Use

Two commands set everything up and run on a fresh machine of this kind (they need the machine's ngspice, Icarus, Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool):

| command | what it does |
|---|---|
| `make run` | builds the controller for Icarus and runs the whole-circuit step test at typical (-18, -8 and -18 dBm), printing the final stage count of each dwell, the settling cycles and the output levels |
| `make test` | what CI runs: builds everything from source, checks that the generated stress probes are current, runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/` |

`make sim BENCH=pce CORNER=slow_cold` runs one bench at one corner.

## Sign-off

The project needs the `signoff` tool. It runs every bench at the typical, slow and fast corners of process, supply and temperature, and the mismatch samples where matching matters, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. A row that is not met yet, and every part of the specification that is not built yet, stands in `signoff/pending` with its measured figure and reason, and CI prints that list. While anything stands there the verdict is SIGNOFF OPEN and no release is cut.

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one hand-written SPICE subcircuit a block, and the levels `rectifier_core` and `harvester` |
| `rtl/` | the stage-count controller |
| `benches/` | plain ngspice testbenches, the d_cosim harness of the controller, and the generator of the stress probes |
| `measure/` | PCE, count, settling, trip-point and rail-current measurements (Python with numpy) |
| `tests/` | unit tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, design notes and CPU time |
