* trim sources at the code held in the vector code, high level $trim_level
let level0 = $trim_level*(code - 2*floor(code/2))
let level1 = $trim_level*(floor(code/2) - 2*floor(code/4))
let level2 = $trim_level*(floor(code/4) - 2*floor(code/8))
let level3 = $trim_level*(floor(code/8) - 2*floor(code/16))
let level4 = $trim_level*floor(code/16)
alter vt0 dc=$&level0
alter vt1 dc=$&level1
alter vt2 dc=$&level2
alter vt3 dc=$&level3
alter vt4 dc=$&level4
