ccsense gain, dc sweep of y at the gain code of the row
.include spice/ccsense.spice
.include benches/codes.inc
.param trim=292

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
save v(y) v(vdd) v(g0) v(g1) @r.xdut.xrx1.rbody[i] @r.xdut.xrz.rbody[i] i(vysrc)
dc vysrc 0.03 0.75 0.01
let vy = v(y)
let ix = @r.xdut.xrx1.rbody[i]
let iz = @r.xdut.xrz.rbody[i]
let iy = -i(vysrc)
let vdd = v(vdd)
let g0 = v(g0)
let g1 = v(g1)
set wr_singlescale
set wr_vecnames
wrdata gain.dat vy ix iz iy vdd g0 g1
.endc
.end
