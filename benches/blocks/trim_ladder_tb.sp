trim_ladder block testbench

* corner lines, swapped for ss (wcs, 0 C, 1.08 V) and ff (bcs, 110 C, 1.32 V)
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

* netlist of cells/trim_ladder.sch, written by xschem into the run folder with top_is_subckt set
.include trim_ladder.spice

xdut vrb 0 trim0 trim1 trim2 trim3 trim4 rail rail trim_ladder
iladder 0 vrb 10u

* code pins through the logic drive of every bench
vt0 pin0 0 0
vt1 pin1 0 0
vt2 pin2 0 0
vt3 pin3 0 0
vt4 pin4 0 0
rdrive0 pin0 trim0 1k
rdrive1 pin1 trim1 1k
rdrive2 pin2 trim2 1k
rdrive3 pin3 trim3 1k
rdrive4 pin4 trim4 1k
vrail rail 0 {vdd}

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
* the supply from .param vdd, so the pin levels and vgs_min follow a swapped corner line
op
* the bench's vectors live in const, where every later op plot finds them
setplot const
let supply = op1.rail
let current = 10e-6

* one operating point a code
let r = vector(32)
let top_max = 0
let code = 0
while code < 32
  * pin of bit k at the supply where bit k of the code is set
  let bit = 0
  while bit < 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vt$&bit dc=$&level
    let bit = bit + 1
  end
  op
  let r[code] = v(vrb) / current
  if v(xdut.q4) > top_max
    let top_max = v(xdut.q4)
  end
  let code = code + 1
end

* steps and monotonicity
let step_min = r[0]
let step_max = 0
let monotonic = 1
let code = 1
while code < 32
  let below = code - 1
  let s = r[below] - r[code]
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

* the closed switches' sources lie at or below the top of the groups
let vgs_min = supply - top_max
let r0 = r[0]
let r31 = r[31]
echo "r_code0_ohm = $&r0"
echo "r_code31_ohm = $&r31"
echo "step_min_ohm = $&step_min"
echo "step_max_ohm = $&step_max"
echo "vgs_min_v = $&vgs_min"
echo "monotonic = $&monotonic"
.endc
.end
