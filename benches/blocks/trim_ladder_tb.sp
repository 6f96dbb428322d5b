trim_ladder block testbench

* corner lines, swapped for ss (wcs, 0 C, 1.08 V) and ff (bcs, 110 C, 1.32 V)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=1.2

* netlist of cells/trim_ladder.sch, written by xschem into the run folder with top_is_subckt set
.include trim_ladder.spice

.param step=200n
xdut vrb 0 trim0 trim1 trim2 trim3 trim4 rail rail trim_ladder
iladder 0 vrb 10u

* binary count on the trim pins, one code per step
vcount0 count0 0 pulse(0 {vdd} {step} 10n 10n {step-10n} {2*step})
vcount1 count1 0 pulse(0 {vdd} {2*step} 10n 10n {2*step-10n} {4*step})
vcount2 count2 0 pulse(0 {vdd} {4*step} 10n 10n {4*step-10n} {8*step})
vcount3 count3 0 pulse(0 {vdd} {8*step} 10n 10n {8*step-10n} {16*step})
vcount4 count4 0 pulse(0 {vdd} {16*step} 10n 10n {16*step-10n} {32*step})
rdrive0 count0 trim0 1k
rdrive1 count1 trim1 1k
rdrive2 count2 trim2 1k
rdrive3 count3 trim3 1k
rdrive4 count4 trim4 1k
vrail rail 0 {vdd}
vstep period 0 {step}

.control
set num_threads=1
tran 1n 6.4u 0 5n
let supply = v(rail)[0]
let period = v(period)[0]
let current = 10e-6

* sample each code just before the next edge
let r = vector(32)
let tap4_max = 0
let code = 0
while code < 32
  let t = (code + 1) * period - 20e-9
  meas tran vtop find v(vrb) at=$&t
  meas tran vtap4 find v(xdut.tap4) at=$&t
  let r[code] = vtop / current
  if vtap4 > tap4_max
    let tap4_max = vtap4
  end
  let code = code + 1
end

* steps and monotonicity
let step_min = r[0]
let step_max = 0
let monotonic = 1
let code = 1
while code < 32
  let s = r[code - 1] - r[code]
  let rc = r[code]
  echo "code $&code r_ohm $&rc step_ohm $&s"
  if s < step_min
    let step_min = s
  end
  if s > step_max
    let step_max = s
  end
  if s <= 0
    let monotonic = 0
  end
  let code = code + 1
end

* deviation from the line through codes 0 and 31
let slope = (r[0] - r[31]) / 31
let linearity = 0
let code = 0
while code < 32
  let d = abs(r[code] - (r[0] - code * slope))
  if d > linearity
    let linearity = d
  end
  let code = code + 1
end

* switch resistance with its source at the highest level, at code 2^k
let unit = r[0] / 31
let ron_max = 0
let bit = 0
let weight = 1
while bit < 5
  let t = (weight + 1) * period - 20e-9
  let lower = 0
  if bit = 0
    meas tran upper find v(xdut.tap1) at=$&t
  end
  if bit = 1
    meas tran upper find v(xdut.tap2) at=$&t
    meas tran lower find v(xdut.tap1) at=$&t
  end
  if bit = 2
    meas tran upper find v(xdut.tap3) at=$&t
    meas tran lower find v(xdut.tap2) at=$&t
  end
  if bit = 3
    meas tran upper find v(xdut.tap4) at=$&t
    meas tran lower find v(xdut.tap3) at=$&t
  end
  if bit = 4
    meas tran upper find v(vrb) at=$&t
    meas tran lower find v(xdut.tap4) at=$&t
  end
  let vsw = upper - lower
  let ron = vsw / (current - vsw / (weight * unit))
  echo "ron_ohm_bit$&bit = $&ron"
  if ron > ron_max
    let ron_max = ron
  end
  let bit = bit + 1
  let weight = weight * 2
end

let vgs_min = supply - tap4_max
let r0 = r[0]
let r31 = r[31]
echo "r_code0_ohm = $&r0"
echo "r_code31_ohm = $&r31"
echo "unit_ohm = $&unit"
echo "step_min_ohm = $&step_min"
echo "step_max_ohm = $&step_max"
echo "linearity_ohm = $&linearity"
echo "ron_max_ohm = $&ron_max"
echo "vgs_min_v = $&vgs_min"
echo "monotonic = $&monotonic"
.endc
.end
