ccsense wake-up after a 5 ns enable low pulse
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 pwl(0 0 100n 0 101n {vdd} 700n {vdd} 701n 0 705n 0 706n {vdd})
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 {vy}
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(en) v(vdd) @r.xdut.xrz.rbody[i]
tran 0.2n 1.7u 0 0.5n
let iz = @r.xdut.xrz.rbody[i]
let en = v(en)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata wakeup_rearm.dat en iz vdd
.endc
.end
