* corner temperature and supply, restored after the search
let vnow = @vsup[dc]
set vcorner = "$&vnow"
set tcorner = $temp

* code search at 27 C and 1.2 V, outputs held at 0.675 V, one operating point a code
* the full 32-code sweep runs where the deck sets trim_sweep, the rest search bit by bit
option temp=27
alter vsup dc=1.2
alter @vsup[pwl] = [ 0 1.2 1 1.2 ]
alter ven dc=1.2
alter @ven[pwl] = [ 0 1.2 1 1.2 ]
alter vld dc=1.2
set trim_level = 1.2

* the gate logic of the ladder starts far from its state, so every later operating point skips gmin stepping
* and goes to source stepping, which fails less often here after a failed gmin stepping
* from the nodesets plain Newton reaches each operating point, but an operating point that starts from the one
* before (the search's last code, at 27 C, to the corner's own temperature and supply) takes up to about 160
* iterations, more than the 100 of itl1, and would fall back to source stepping and then to a transient op
* every operating point opens a new plot, so the search keeps its state in vectors of the const plot
option gminsteps=0 itl1=400
setplot const
let sweep_mean = 0*vector(32) - 1
let search = 0*vector(4)
let todo = vector(32)
if $?trim_sweep
  let search[3] = 32
end

* search = [found, weight, code, count of codes to sweep]
let search[0] = 0
while search[0] < search[3]
  let position = search[0]
  let search[2] = todo[position]
  .include code_op.inc
  let search[0] = search[0] + 1
end

* successive approximation: the largest code at or below 20 uA, then the nearer of it and the next
let search[0] = 0
let search[1] = 16
if $?trim_sweep
  let search[1] = 0
end
while search[1] >= 1
  let search[2] = search[0] + search[1]
  let code = search[2]
  if sweep_mean[code] < 0
    .include code_op.inc
  end
  let code = search[2]
  if sweep_mean[code] <= 20u
    let search[0] = search[2]
  end
  let search[1] = search[1]/2
end
let search[2] = search[0]
let code = search[2]
if sweep_mean[code] < 0
  .include code_op.inc
end
let search[2] = search[0] + 1
if search[2] > 31
  let search[2] = 31
end
let code = search[2]
if sweep_mean[code] < 0
  .include code_op.inc
end

* nearest code to 20 uA among those simulated
let ierr = abs(sweep_mean - 20u)
let errmin = 1
set best = 0
let index = 0
while index < 32
  let candidate = ierr[index]
  if sweep_mean[index] >= 0
    if candidate < errmin
      let errmin = candidate
      set best = "$&index"
    end
  end
  let index = index + 1
end

* both codes beside the chosen one, so the step beside it does not depend on the search's path
let search[2] = $best - 1
if search[2] >= 0
  let code = search[2]
  if sweep_mean[code] < 0
    .include code_op.inc
  end
end
let search[2] = $best + 1
if search[2] <= 31
  let code = search[2]
  if sweep_mean[code] < 0
    .include code_op.inc
  end
end

* range and the larger step beside the chosen code
let lower = $best - 1
let upper = $best + 1
let stepnear = 0
if lower >= 0
  if sweep_mean[lower] >= 0
    let stepnear = 100*abs(sweep_mean[$best]/sweep_mean[lower] - 1)
  end
end
if upper <= 31
  if sweep_mean[upper] >= 0
    let stepnear = max(stepnear, 100*abs(sweep_mean[upper]/sweep_mean[$best] - 1))
  end
end
echo "trim_code = $best"
echo "trim_step_pct = $&stepnear"
if $?trim_sweep
  let ilowua = sweep_mean[0]*1e6
  let ihighua = sweep_mean[31]*1e6
  echo "trim_low_ua = $&ilowua"
  echo "trim_high_ua = $&ihighua"
  let steps = 100*abs(sweep_mean[1,31]/sweep_mean[0,30] - 1)
  let stepmax = vecmax(steps)
  echo "trim_step_max_pct = $&stepmax"
end

* the chosen code at the corner supply
set trim_level = $vcorner
let code = $best
.include code_levels.inc

* back to the run's own corner, fixture opened
option temp=$tcorner
alter vsup dc=$vcorner
alter @vsup[pwl] = [ 0 $vcorner 1 $vcorner ]
alter ven dc=$vcorner
alter @ven[pwl] = [ 0 $vcorner 1 $vcorner ]
alter vld dc=$vcorner
alter rfx0=1e12
alter rfx1=1e12
alter rfx2=1e12
alter rfx3=1e12
