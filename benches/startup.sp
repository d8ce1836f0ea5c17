ccsense start-up after a slow supply ramp with en high
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 pwl(0 0 10u {vdd})
rsupply vsupply_src vdd 0.5
ren vdd en 1k
iref 0 iref 10u
vysrc ysrc 0 {vy}
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(y) v(xdut.x)
tran 5n 12u 0 5n
meas tran vx find v(xdut.x) at=12u
meas tran vy find v(y) at=12u
let vxy_mv = 1000 * abs(vx - vy)
echo "vxy_mv = $&vxy_mv"
.endc
.end
