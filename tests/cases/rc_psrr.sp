rc low-pass from the supply, a 1 v ac source through 10 kohm into 1.59 nf
vin vin 0 dc 1.2 ac 1
r1 vin vout 10k
c1 vout 0 1.59155n

.control
set num_threads=1
ac dec 7 13 3meg
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(vout)
.endc

.end
