ccsense slew aid held off at light load
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 {vy}
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(xdut.xcore.a) v(xdut.kick)
tran 1n 3u 0 5n
meas tran gate_mean avg v(xdut.xcore.a) from=2.5u to=3u
meas tran source_mean avg v(xdut.kick) from=2.5u to=3u
let vgs_mv = (gate_mean - source_mean) * 1000
echo "vgs_mv = $&vgs_mv"
.endc
.end
