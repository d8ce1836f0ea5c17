ccsense transfer, dc sweep of y
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 0
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(y) @r.xdut.xrx1.rbody[i] @r.xdut.xrz.rbody[i] i(vysrc)
dc vysrc 0.03 0.7 0.005
let vy = v(y)
let ix = @r.xdut.xrx1.rbody[i]
let iz = @r.xdut.xrz.rbody[i]
let iy = -i(vysrc)
set wr_singlescale
set wr_vecnames
wrdata transfer.dat vy ix iz iy
.endc
.end
