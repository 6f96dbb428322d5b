ztc sweep of the sg13_lv_nmos unit, corner @CORNER@
.lib @MODELS@ mos_@CORNER@

* unit at fixed drain voltage
vgs g 0 0.5
vds d 0 0.3
xfixed d g 0 0 sg13_lv_nmos w=4.7u l=5u ng=1 m=1

* diode-connected unit, current read in the zero-volt source
vdiode g dd 0
xdiode dd g 0 0 sg13_lv_nmos w=4.7u l=5u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one collection plot per connection
setplot new
set fixed = $curplot
setplot new
set diode = $curplot

foreach t @TEMPERATURES@
  option temp=$t
  dc vgs @START@ @STOP@ @STEP@
  set last = $curplot

  setplot $fixed
  let vgs = {$last}.v(g)
  let id_$t = -{$last}.i(vds)

  setplot $diode
  let vgs = {$last}.v(g)
  let id_$t = {$last}.i(vdiode)
end

* header row: vgs, then id_<temperature in C>
setplot $fixed
setscale vgs
wrdata fixed.dat @COLUMNS@
setplot $diode
setscale vgs
wrdata diode.dat @COLUMNS@
.endc

.end
