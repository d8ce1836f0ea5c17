ccsense offset, x against y at the pins
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 {vy}
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(y) v(xdut.x) @r.xdut.xrx1.rbody[i]
op
let vxy_mv = 1000 * (v(xdut.x) - v(y))
let ix_ua = 1e6 * @r.xdut.xrx1.rbody[i]
echo "vxy_mv = $&vxy_mv"
echo "ix_ua = $&ix_ua"
.endc
.end
