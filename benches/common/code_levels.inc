* trim sources at the code held in the vector code, high level $trim_level
let level0 = $trim_level*(code - 2*floor(code/2))
let level1 = $trim_level*(floor(code/2) - 2*floor(code/4))
let level2 = $trim_level*(floor(code/4) - 2*floor(code/8))
let level3 = $trim_level*(floor(code/8) - 2*floor(code/16))
let level4 = $trim_level*floor(code/16)
alter vt0 dc=$&level0
alter @vt0[pwl] = [ 0 $&level0 1 $&level0 ]
alter vt1 dc=$&level1
alter @vt1[pwl] = [ 0 $&level1 1 $&level1 ]
alter vt2 dc=$&level2
alter @vt2[pwl] = [ 0 $&level2 1 $&level2 ]
alter vt3 dc=$&level3
alter @vt3[pwl] = [ 0 $&level3 1 $&level3 ]
alter vt4 dc=$&level4
alter @vt4[pwl] = [ 0 $&level4 1 $&level4 ]
