ccsense x resistance, ac current into x with y held through its source
.include spice/ccsense_bias.spice
.include spice/ccsense_core.spice
.include spice/ccsense_buffer.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 0.3
rysrc ysrc y 1k
cload out 0 1p

xbias vdd 0 en iref nb pb eni enb kick start g0 g1 ccsense_bias
xcore vdd 0 y xcore z nb eni enb kick start g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense_core
xbuffer vdd 0 z out pb enb ccsense_buffer
vxport xcore x 0
xrx1 x xmid 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrx2 xmid 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrz z 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
iinject 0 x dc 0 ac 1

.control
set levels = ( 0.02 0.03 0.04 0.05 0.07 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 )
let ix = vector(13)
let rx = vector(13)
let rx_hf = vector(13)
let point = 0
foreach level $levels
  alter vysrc dc = $level
  op
  let const.ix[const.point] = i(vxport)
  ac dec 10 1k 20meg
  let zx = mag(v(xcore) / i(vxport))
  let const.rx[const.point] = zx[0]
  let const.rx_hf[const.point] = zx[length(zx) - 1]
  let const.point = const.point + 1
end
setplot const
setscale ix
set wr_singlescale
set wr_vecnames
wrdata xres.dat ix rx rx_hf
.endc
.end
