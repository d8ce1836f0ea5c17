ccsense function, enable then a staircase on y
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 pwl(0 0 700n 0 710n 0.05 1310n 0.05 1320n 0.1 1920n 0.1 1930n 0.2 2530n 0.2 2540n 0.3
+ 3140n 0.3 3150n 0.5 3750n 0.5 3760n 0.05 4360n 0.05 4370n 0 4970n 0)
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(ysrc) v(y) v(xdut.x) v(xdut.z) v(out) @r.xdut.xrx1.rbody[i] @r.xdut.xrz.rbody[i]
tran 1n 4970n 0 2n
let vsrc = v(ysrc)
let vy = v(y)
let vx = v(xdut.x)
let ix = @r.xdut.xrx1.rbody[i]
let iz = @r.xdut.xrz.rbody[i]
let vz = v(xdut.z)
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata function.dat vsrc vy vx ix iz vz out
.endc
.end
