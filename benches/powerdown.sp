cobble-bias power-down: enable low, outputs held at 0.8 V, supply and pin currents, enable before supply

.include ../spice/cobble_bias.spice
.include common/dut.inc
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 pin0 pin1 pin2 pin3 cobble_bias
.include common/nodeset.inc

.param vdd=1.2
vsup vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven endrv 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

.control
set num_threads=1
option method=gear reltol=1e-4 chgtol=1e-16 trtol=1
.include common/trim.inc

* outputs held at 0.8 V, then enable low at 1 us
alter @ven[pwl] = [ 0 $vcorner 1u $vcorner 1.01u 0 ]
alter vfix dc=0.8
alter rfx0=10
alter rfx1=10
alter rfx2=10
alter rfx3=10
tran 10n 30u
meas tran isup avg i(vsup) from=25u to=30u
let pins = i(vt0) + i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(ven)
meas tran ipins avg pins from=25u to=30u
meas tran i0 avg i(vam0) from=25u to=30u
meas tran i1 avg i(vam1) from=25u to=30u
meas tran i2 avg i(vam2) from=25u to=30u
meas tran i3 avg i(vam3) from=25u to=30u
let supplyna = -isup*1e9
let pinsna = -ipins*1e9
let currents = vector(4)
let currents[0] = abs(i0)
let currents[1] = abs(i1)
let currents[2] = abs(i2)
let currents[3] = abs(i3)
let ioutna = 1e9*vecmax(currents)
echo "idd_supply_na = $&supplyna"
echo "idd_pins_na = $&pinsna"
let total = supplyna + abs(pinsna)
set total_trimmed = "$&total"
set iout_worst = "$&ioutna"

* every trim pin high, where the pins would carry the most gate current
set trim_level = $vcorner
let code = 31
.include common/code_levels.inc
tran 10n 30u
meas tran isup31 avg i(vsup) from=25u to=30u
let pins = i(vt0) + i(vt1) + i(vt2) + i(vt3) + i(vt4) + i(ven)
meas tran ipins31 avg pins from=25u to=30u
let supply31na = -isup31*1e9
let pins31na = -ipins31*1e9
echo "idd_supply_code31_na = $&supply31na"
echo "idd_pins_code31_na = $&pins31na"

* supply and pins together, the worse code, pin current counted as drawn whatever its sign
let totals = vector(2)
let totals[0] = $total_trimmed
let totals[1] = supply31na + abs(pins31na)
let iddna = vecmax(totals)
echo "idd_na = $&iddna"
echo "iout_na = $iout_worst"

* enable high before the supply: vdd at 0, en and the next stage up, outputs at 0.8 V
alter vsup dc=0
alter @vsup[pwl] = [ 0 0 1 0 ]
alter @ven[pwl] = [ 0 $vcorner 1 $vcorner ]
tran 10n 10u
meas tran u0 avg i(vam0) from=8u to=10u
meas tran u1 avg i(vam1) from=8u to=10u
meas tran u2 avg i(vam2) from=8u to=10u
meas tran u3 avg i(vam3) from=8u to=10u
let unpowered = vector(4)
let unpowered[0] = abs(u0)
let unpowered[1] = abs(u1)
let unpowered[2] = abs(u2)
let unpowered[3] = abs(u3)
let unpoweredna = 1e9*vecmax(unpowered)
echo "iout_unpowered_na = $&unpoweredna"
.endc

.end
