ccsense power-down supply current
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 0
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 {vy}
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save i(vsupply) i(vysrc)
tran 2n 2u 0 2n
let idd = -i(vsupply)
let iy = -i(vysrc)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat idd iy
.endc
.end
