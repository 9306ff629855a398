rc low-pass noise at 27 c, 4kTR shaped by a 159 khz pole
r1 in out 1k
c1 out 0 1n
vin in 0 dc 0 ac 1

.control
set num_threads=1
noise v(out) vin dec 10 1 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc

.end
