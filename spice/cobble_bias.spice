* cobble_bias: four 20 uA sinks with trim, power-down and start-up

.include cobble_core.spice

.subckt cobble_bias vdd vss en trim0 trim1 trim2 trim3 trim4 iout0 iout1 iout2 iout3

xcore vdd vss vg vr vrb pg pg vcas nbias o1 ena iout0 iout1 iout2 iout3 cobble_core

* trim ladder below the fixed resistor: a higher code gives more current, bits gated by ena
xtrim vrb vss trim0 trim1 trim2 trim3 trim4 vdd ena trim_ladder

* injector on pg and nbias until the resistor branch conducts
xstart vdd vss pg vr nbias ena startup

* enable buffer, power-down switches, and the one-shot pre-charge of vcas and o1
* only this buffer sees the en pin, so an unpowered IP keeps its legs open whatever en does
xpd vdd vss en pg vg vcas nbias o1 ena powerdown

.ends
