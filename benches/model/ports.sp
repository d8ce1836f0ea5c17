ccsense model, port impedances and gains of the blocks at vy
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
vysrc ysrc 0 dc {vy} ac 0
rysrc ysrc y 1k
cload out 0 1p

xbias vdd 0 en iref nb pb eni enb kick start g0 g1 ccsense_bias
xcore vdd 0 ycore xcore zcore nb eni enb kick start g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense_core
xbuffer vdd 0 zbuffer out pb enb ccsense_buffer
xrx1 x xmid 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrx2 xmid 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrz z 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

* port currents
vyport y ycore 0
vxport xcore x 0
vzport zcore z 0
vbufferin z zbuffer 0

* test currents, one at a time
iinjectx 0 x dc 0 ac 0
iinjecty 0 y dc 0 ac 0
iinjectz 0 z dc 0 ac 0

.control
save v(ycore) v(x) v(z) v(out) i(vyport) i(vxport) i(vzport) i(vbufferin)

* gains from the y source
alter vysrc ac = 1
ac dec 20 10k 1g
let hx = v(x) / v(ycore)
let alpha = i(vzport) / i(vxport)
let vzix = v(z) / i(vxport)
let hb = v(out) / v(z)
let yb = i(vbufferin) / v(z)
let hx_re = real(hx)
let hx_im = imag(hx)
let alpha_re = real(alpha)
let alpha_im = imag(alpha)
let vzix_re = real(vzix)
let vzix_im = imag(vzix)
let hb_re = real(hb)
let hb_im = imag(hb)
let yb_re = real(yb)
let yb_im = imag(yb)
set wr_singlescale
set wr_vecnames
wrdata gains.dat hx_re hx_im alpha_re alpha_im vzix_re vzix_im hb_re hb_im yb_re yb_im

* x, y and z seen into the core
alter vysrc ac = 0
alter iinjectx ac = 1
ac dec 20 10k 1g
let zx = -v(x) / i(vxport)
let zx_re = real(zx)
let zx_im = imag(zx)
wrdata xport.dat zx_re zx_im

alter iinjectx ac = 0
alter iinjecty ac = 1
ac dec 20 10k 1g
let yy = i(vyport) / v(ycore)
let yy_re = real(yy)
let yy_im = imag(yy)
wrdata yport.dat yy_re yy_im

alter iinjecty ac = 0
alter iinjectz ac = 1
ac dec 20 10k 1g
let yo = -i(vzport) / v(z)
let yo_re = real(yo)
let yo_im = imag(yo)
wrdata zport.dat yo_re yo_im
.endc
.end
