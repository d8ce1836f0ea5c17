ccsense recovery after y is held below ground
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
iref 0 iref 10u
* the second excursion returns to the bottom of the range, whatever the row's vy
vysrc ysrc 0 pwl(0 {vy} 1000n {vy} 1010n -0.3 2010n -0.3 2020n {vy} 4000n {vy} 4010n -0.3 5010n -0.3 5020n 0.05)
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(ysrc) i(vysrc) @r.xdut.xrz.rbody[i]
tran 0.2n 7u 0 0.5n
let vsrc = v(ysrc)
let iy = -i(vysrc)
let iz = @r.xdut.xrz.rbody[i]
set wr_singlescale
set wr_vecnames
wrdata recovery.dat vsrc iy iz
.endc
.end
