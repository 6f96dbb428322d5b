* operating point at the trim code search[2], stored in sweep_mean
let code = search[2]
let level0 = 1.2*(code - 2*floor(code/2))
let level1 = 1.2*(floor(code/2) - 2*floor(code/4))
let level2 = 1.2*(floor(code/4) - 2*floor(code/8))
let level3 = 1.2*(floor(code/8) - 2*floor(code/16))
let level4 = 1.2*floor(code/16)
alter vt0 dc=$&level0
alter vt1 dc=$&level1
alter vt2 dc=$&level2
alter vt3 dc=$&level3
alter vt4 dc=$&level4
op
let code = search[2]
let sweep_mean[code] = (i(vam0) + i(vam1) + i(vam2) + i(vam3))/4
