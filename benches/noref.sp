ccsense with iref open, enable then a staircase on y
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
* no element on iref, the pin is open
vysrc ysrc 0 pwl(0 0 2100n 0 2110n 0.05 4100n 0.05 4110n 0.3 6100n 0.3 6110n 0.5 8100n 0.5)
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(en) v(ysrc) v(vdd) v(out) v(xdut.z) v(iref) i(vsupply) @r.xdut.xrx1.rbody[i] @r.xdut.xrz.rbody[i]
tran 2n 8100n 0 2n
let en = v(en)
let vsrc = v(ysrc)
let vdd = v(vdd)
let out = v(out)
let viref = v(iref)
let ix = @r.xdut.xrx1.rbody[i]
let iz = @r.xdut.xrz.rbody[i]
let idd = -i(vsupply)
let vz = v(xdut.z)
set wr_singlescale
set wr_vecnames
wrdata noref.dat en vsrc vdd out vz ix iz idd viref
.endc
.end
