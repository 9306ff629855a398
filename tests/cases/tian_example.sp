tian probe on a two-pole loop with a loaded break point
* the loop gain is gm1*r1/(1+s*r1*c1) * gm2*(r2||r3)/(1+s*(r2||r3)*c2)
* 1000 at dc with poles at 100 khz and 200 mhz

g1 a 0 x 0 1m
r1 a 0 100k
c1 a 0 15.9155p

g2 0 y a 0 1m
r2 y 0 20k
c2 y 0 79.577f

* the input side is loaded too, so voltage injection alone would read twice the gain
r3 x 0 20k

vprobe x y dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 1 1g
wrdata stability_v.txt v(x) i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1 1g
wrdata stability_i.txt v(x) i(vprobe)
.endc

.end
