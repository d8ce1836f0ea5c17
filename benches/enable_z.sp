ccsense z and the devices on z at enable
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
* iref present from the start, or arriving 10 or 500 ns after the enable edge
iref 0 iref pwl(0 0 {tiref} 0 {tiref+10n} 10u)
vysrc ysrc 0 {vy}
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
* every terminal of mp6c, the follower and its cascode
save v(en) v(vdd) v(xdut.z) v(xdut.xcore.vcp) v(xdut.xcore.s6) v(xdut.xbuffer.level) v(xdut.xbuffer.bootstrap) v(xdut.xbuffer.return)
tran 0.1n 1.1u 0 0.2n
let en = v(en)
let vdd = v(vdd)
let z = v(xdut.z)
let vcp = v(xdut.xcore.vcp)
let s6 = v(xdut.xcore.s6)
let level = v(xdut.xbuffer.level)
let bootstrap = v(xdut.xbuffer.bootstrap)
let return = v(xdut.xbuffer.return)
set wr_singlescale
set wr_vecnames
wrdata enable_z.dat en vdd z vcp s6 level bootstrap return
.endc
.end
