ccsense recovery after y is held at the supply
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

* no row sets vy for this bench
.param vy = 0.3

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 pwl(0 {vy} 1000n {vy} 1010n {vdd} 2010n {vdd} 2020n {vy})
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(ysrc) v(y) v(out) i(vysrc) @r.xdut.xrz.rbody[i]
tran 0.2n 4u 0 0.5n
let vsrc = v(ysrc)
let vpin = v(y)
let out = v(out)
let iy = -i(vysrc)
let iz = @r.xdut.xrz.rbody[i]
set wr_singlescale
set wr_vecnames
wrdata overrange.dat vsrc vpin out iy iz
.endc
.end
