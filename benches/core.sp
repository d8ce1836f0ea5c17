ccsense core alone, dc sweep of y
.include spice/ccsense_bias.spice
.include spice/ccsense_buffer.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 0
rysrc ysrc y 1k

xbias vdd 0 en iref nb pb eni enb kick start g0 g1 ccsense_bias
xcore vdd 0 y x z nb eni enb kick start g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense_core
xbuffer vdd 0 z out pb enb ccsense_buffer
xrx1 x xmid 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrx2 xmid 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrz z 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cload out 0 1p

.control
save v(y) @r.xrx1.rbody[i] @r.xrz.rbody[i]
dc vysrc 0.03 0.7 0.005
let vy = v(y)
let ix = @r.xrx1.rbody[i]
let iz = @r.xrz.rbody[i]
set wr_singlescale
set wr_vecnames
wrdata core.dat vy ix iz
.endc
.end
