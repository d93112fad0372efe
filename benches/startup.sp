whole-circuit start-up from zero supply

.include $ROOT/cells/biquad.spice
.include $ROOT/cells/hopin_analog.spice

* supply ramp, then enable
vsup vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ven enable 0 pwl(0 0 1.5u 0 1.502u {vdd})

* controls held: code 0, q = 1, signal selected, limiters off
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0
vhalf half 0 0
vtone tone_sel 0 0
vswap swap 0 0
vlim lim_en 0 0
vq0 q0 0 pwl(0 0 1u {vdd})
vq1 q1 0 0

rinp in_p 0 50
rinn in_n 0 50
rtonep tone_p 0 50
rtonen tone_n 0 50
xdut in_p in_n tone_p tone_n out_p out_n enable c0 c1 c2 c3 c4 c5 c6 c7 half tone_sel swap lim_en
+ q0 q1 pd vdd vss hopin_analog
rloadp out_p 0 10k
cloadp out_p 0 2p
rloadn out_n 0 10k
cloadn out_n 0 2p

.control
set num_threads=1
option method=gear
save xdut.vcm xdut.vip xdut.vin xdut.bpp xdut.bpn xdut.xbiquad.lpp xdut.xbiquad.lpn xdut.sump xdut.sumn
save @m.xdut.xbias.xo1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xo2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xo3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xo4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xo5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xo6.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xo7.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdac.xwbase.msky130_fd_pr__nfet_01v8[id]
tran 5n 10u 0 10n uic

let t_en = 1.5u
let ib_dac = @m.xdut.xbias.xo1.msky130_fd_pr__nfet_01v8[id]
let ib_core = @m.xdut.xbias.xo2.msky130_fd_pr__nfet_01v8[id]
let ib_cmfb = @m.xdut.xbias.xo3.msky130_fd_pr__nfet_01v8[id]
let ib_buf = @m.xdut.xbias.xo4.msky130_fd_pr__nfet_01v8[id]
let ib_tap = @m.xdut.xbias.xo5.msky130_fd_pr__nfet_01v8[id]
let ib_lima = @m.xdut.xbias.xo6.msky130_fd_pr__nfet_01v8[id]
let ib_limb = @m.xdut.xbias.xo7.msky130_fd_pr__nfet_01v8[id]
* The core is simulated from its extraction, whose devices have no schematic names, so the tune
* current is read at the DAC: at code 0 its base switch carries all of it.
let itune = @m.xdut.xdac.xwbase.msky130_fd_pr__nfet_01v8[id]
let vcm = v(xdut.vcm)
let cm_vi = (v(xdut.vip) + v(xdut.vin))/2
let cm_bp = (v(xdut.bpp) + v(xdut.bpn))/2
let cm_lp = (v(xdut.xbiquad.lpp) + v(xdut.xbiquad.lpn))/2
let cm_sum = (v(xdut.sump) + v(xdut.sumn))/2

* last time outside the band around the value over the final 0.3 us
* A signal still outside the band in that window never settled; it sets settle_us past the run so the bench fails.
* The limiter pins carry only leakage while lim_en is low, so the current band has a 10 na floor.
let settle_us = 0
let failures = 0
let window = time ge t_en
foreach sig ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb itune
  meas tran fin avg $sig from=9.7u to=10u
  let band = 0.01*abs(fin)
  if band < 10n
    let band = 10n
  end
  let out = (abs($sig - fin) gt band) and window
  let last = vecmax(time*out)
  let settle = (last - t_en)*1e6
  if settle < 0
    let settle = 0
  end
  if last > 9.7u
    echo "FAIL: $sig never settles within the run"
    let failures = failures + 1
    let settle = 1000
  end
  if settle > settle_us
    let settle_us = settle
  end
  echo "settle_us_$sig = $&settle"
  echo "final_$sig = $&fin"
end
foreach sig vcm cm_vi cm_bp cm_lp cm_sum
  meas tran fin avg $sig from=9.7u to=10u
  let band = 5m
  let out = (abs($sig - fin) gt band) and window
  let last = vecmax(time*out)
  let settle = (last - t_en)*1e6
  if settle < 0
    let settle = 0
  end
  if last > 9.7u
    echo "FAIL: $sig never settles within the run"
    let failures = failures + 1
    let settle = 1000
  end
  if settle > settle_us
    let settle_us = settle
  end
  echo "settle_us_$sig = $&settle"
  echo "final_$sig = $&fin"
end
echo "unsettled = $&failures"
echo "settle_us = $&settle_us"
.endc
.end
