ccsense trim, code search at 27 C and 1.8 V, then a dc sweep of y at the corner
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 0
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

* KLU takes a third less time a point than the default solver, and its operating points agree
* with the default's to 2e-5 of k, ample for a search in steps of 0.2%. The step bench keeps the
* default solver, because KLU scatters the well difference by several microvolts.
.option klu

.control
save v(y) v(vdd) v(g0) v(g1) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
save @r.xdut.xrx1.rbody[i] @r.xdut.xrz.rbody[i]

* corner and codes
* Every vector that must outlive an analysis is made before the first one, in the constant plot,
* because a vector made later belongs to that analysis's plot and is destroyed with it.
set corner_temp = $temp
let corner_vdd = @vsupply[dc]
let trim_vdd = 1.8
let half = 0.5*corner_vdd
let gain0 = @vg0[dc] gt half
let gain1 = @vg1[dc] gt half
let kg = (gain0 + 2*gain1 + 1)/2

* nominal level of every code, from the splitters' weights
compose weight values 1 2 3 5 8 13 21 34 55
let levels = vector(512)*0
let bit = 0
while bit lt 9
  let low = 0
  while low lt 2^bit
    let levels[$&low + 2^bit] = levels[$&low] + weight[$&bit]
    let low = low + 1
  end
  let bit = bit + 1
end

let err5 = vector(512)*0
let err50 = vector(512)*0
let seen = vector(512)*0
let sar = 0
let step = 8
let trial = 0
let candidate = 0
let reference = 0
let window = 2
let points = 0
let level = 0
let found5 = 0
let found50 = 0
let cost = vector(512)*0
let best = 0
let code = 0

* trim conditions
option temp=27
alter vsupply dc = $&trim_vdd
alter ven dc = $&trim_vdd
let level = trim_vdd*gain0
alter vg0 dc = $&level
let level = trim_vdd*gain1
alter vg1 dc = $&level

* search
* Successive approximation on the sign of err5 + err50, then every code whose nominal level lies
* within window levels of its result, each code measured once at vy 0.05 and 0.5 V. A failed
* analysis ends the run, because its code would keep errors of zero and win.
while 1
  if step ge 0
    let trial = sar + 2^step
  else
    while candidate lt 512
      if seen[$&candidate] eq 0 and abs(levels[$&candidate] - reference) le window
        break
      end
      let candidate = candidate + 1
    end
    if candidate ge 512
      break
    end
    let trial = candidate
  end

  let bit = 0
  while bit lt 9
    let level = trim_vdd*(floor(trial/2^bit) - 2*floor(trial/2^(bit + 1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  destroy all
  dc vysrc 0.05 0.5 0.45
  strcmp compared $curplot const
  if $compared eq 0
    echo "error: no operating point at trim code $&trial"
    quit 1
  end
  let ix = @r.xdut.xrx1.rbody[i]
  let iz = @r.xdut.xrz.rbody[i]
  if length(ix) ne 2
    echo "error: dc sweep at trim code $&trial stopped short"
    quit 1
  end
  let err5[$&trial] = iz[0]/(kg*ix[0]) - 1
  let err50[$&trial] = iz[1]/(kg*ix[1]) - 1
  let seen[$&trial] = 1
  let points = points + 2

  if step ge 0
    if err5[$&trial] + err50[$&trial] lt 0
      let sar = trial
    end
    let step = step - 1
    let reference = levels[$&sar]
  end
end

* minimax of the two errors over every code measured
let cost = 0.5*(abs(err5) + abs(err50) + abs(abs(err5) - abs(err50))) + 1e3*(1 - seen)
let best = vecmin(cost)
let code = 0
while cost[$&code] gt best
  let code = code + 1
end
let found5 = 100*err5[$&sar]
let found50 = 100*err50[$&sar]
echo "search: successive approximation to code $&sar, $&found5 % at vy 0.05 V and $&found50 % at 0.5 V"
let found5 = 100*err5[$&code]
let found50 = 100*err50[$&code]
echo "search: $&points operating points, code $&code, $&found5 % at vy 0.05 V and $&found50 % at 0.5 V"
rusage time

* back to the corner with the code found
option temp=$corner_temp
alter vsupply dc = $&corner_vdd
alter ven dc = $&corner_vdd
let level = corner_vdd*gain0
alter vg0 dc = $&level
let level = corner_vdd*gain1
alter vg1 dc = $&level
let bit = 0
while bit lt 9
  let level = corner_vdd*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
  alter vt$&bit dc = $&level
  let bit = bit + 1
end

* Y in two sweeps, written to one table
* The error grows as 1/iX towards 5 uA, so it is read there in steps of 10 mV, which move the
* figure by under 0.005% against steps of 2.5 mV; iX at 0.02 V stays near 3 uA at ff with the
* worst offset. Above 0.11 V the error is nearly straight, so steps of 0.1 V move it by under
* 0.001% at 50 uA, and 0.71 V gives 58 uA at ss_hot.
set wr_singlescale
set wr_vecnames
destroy all
dc vysrc 0.02 0.08 0.01
strcmp compared $curplot const
if $compared eq 0
  echo "error: no dc sweep at the corner with trim code $&code"
  quit 1
end
let vy = v(y)
let ix = @r.xdut.xrx1.rbody[i]
let iz = @r.xdut.xrz.rbody[i]
wrdata trim.dat vy ix iz vdd g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8

unset wr_vecnames
set appendwrite
destroy all
dc vysrc 0.11 0.71 0.1
strcmp compared $curplot const
if $compared eq 0
  echo "error: no dc sweep at the corner with trim code $&code"
  quit 1
end
let vy = v(y)
let ix = @r.xdut.xrx1.rbody[i]
let iz = @r.xdut.xrz.rbody[i]
wrdata trim.dat vy ix iz vdd g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8

echo "trim_code = $&code"
.endc
.end
