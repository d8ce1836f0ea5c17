ccsense bandwidth at the gain code of the row, y source to out
.include spice/ccsense.spice
.include benches/codes.inc
.param trim=292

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
let hout = mag(v(out))
let hz = mag(v(xdut.z))
set wr_singlescale
set wr_vecnames
wrdata bandwidth_gain.dat hout hz
.endc
.end
