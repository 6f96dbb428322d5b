* double injection into files named after $loop_run
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 100 1g
wrdata {$loop_run}_v.txt v(lo) v(li) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 100 1g
wrdata {$loop_run}_i.txt v(lo) v(li) i(vinj)
