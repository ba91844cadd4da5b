wrdata format case, two antiphase 900 MHz sines and their difference
va a 0 sin(0 0.25 900meg)
vb b 0 sin(0 -0.25 900meg)
ra a 0 1k
rb b 0 1k
.control
set num_threads=1
tran 20p 5n
let vod = v(a) - v(b)
set wr_singlescale
set wr_vecnames
wrdata wrdata_sine.txt vod v(a) v(b)
.endc
.end
