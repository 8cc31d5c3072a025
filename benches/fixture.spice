.include $ROOT/benches/stage_count_cosim.spice
.include $ROOT/design/rectifier_core.spice
.include $ROOT/design/harvester.spice
.include $ROOT/benches/source.spice

* harvester and its load
xh rfp rfn vout vdd 0 vref clk harvester
rload vout 0 100k

* reference
vref vref 0 {vref}
