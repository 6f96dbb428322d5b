* double injection with the tail normal and boosted, into files named after $loop_run
alter vboost dc=0
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 100 1g
wrdata {$loop_run}_normal_v.txt v(lo) v(li) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 100 1g
wrdata {$loop_run}_normal_i.txt v(lo) v(li) i(vinj)

alter vboost dc=$vcorner
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 100 1g
wrdata {$loop_run}_boost_v.txt v(lo) v(li) i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 100 1g
wrdata {$loop_run}_boost_i.txt v(lo) v(li) i(vinj)
