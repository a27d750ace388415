known loop for the tian measurement
* the driver is an inverting gain of 1000 with a pole at 1 kHz behind 5 kOhm; the load is
* 20 kOhm in parallel with 1 nF, so the return ratio is 1000/(1+s/p1) * zl/(zl+5k)
ein a 0 y 0 -1000
rp a p 1k
cp p 0 159.1549n
eb b 0 p 0 1
ro b x 5k
vinj y x dc 0 ac 0
iinj 0 x dc 0 ac 0
rl y 0 20k
cl y 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vinj acmag = 1
ac dec 50 10 1g
let vx = v(x)
let vy = v(y)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 10 1g
let iv = i(vinj)
let vx = ac1.vx
let vy = ac1.vy
wrdata tian.txt vx vy iv
.endc
.end
