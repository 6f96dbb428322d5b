* operating point at the trim code search[2], stored in sweep_mean
let code = search[2]
.include code_levels.inc
op
let code = search[2]
let sweep_mean[code] = (i(vam0) + i(vam1) + i(vam2) + i(vam3))/4
