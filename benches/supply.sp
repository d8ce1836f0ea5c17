ccsense supply rejection, vdd pin to out and z
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292
* no row sets vy for this bench, so the deck holds its own, which --at still overrides
.param vy = 0.3

vsupply vsupply_src 0 dc {vdd} ac 1
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 dc {vy} ac 0
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(vdd) v(out) v(xdut.z)
ac dec 40 1k 1g

* per volt at the pin, not at the source behind its 0.5 ohm
let hout = mag(v(out) / v(vdd))
let hz = mag(v(xdut.z) / v(vdd))

set wr_singlescale
set wr_vecnames
wrdata supply.dat hout hz
.endc
.end
