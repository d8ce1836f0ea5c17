ccsense bandwidth, y source to out
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 dc {vy} ac 1
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(out) v(xdut.z)
ac dec 40 10k 2g

* the bottom of the input range, where the d2 pole is lowest
alter vysrc dc = 0.1
ac dec 40 10k 2g
alter vysrc dc = 0.05
ac dec 40 10k 2g

let hout = mag(ac1.v(out))
let hz = mag(ac1.v(xdut.z))
let hout_010 = mag(ac2.v(out))
let hout_005 = mag(v(out))

set wr_singlescale
set wr_vecnames
wrdata bandwidth.dat hout hz hout_010 hout_005
.endc
.end
