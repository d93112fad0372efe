dac transfer over every code

vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
xbias en enb vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold
xhb ib_buf vdd hold
xht ib_tap vdd hold
xhc ib_cmfb vdd hold
xha ib_lima vdd hold
xhl ib_limb vdd hold

* code and half step from ideal sources
vcode code 0 0
vhalf half 0 0
bc0 c0 0 v = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bc1 c1 0 v = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bc2 c2 0 v = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bc3 c3 0 v = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bc4 c4 0 v = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
bc5 c5 0 v = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
bc0b c0b 0 v = {vdd} - v(c0)
bc1b c1b 0 v = {vdd} - v(c1)
bc2b c2b 0 v = {vdd} - v(c2)
bc3b c3b 0 v = {vdd} - v(c3)
bc4b c4b 0 v = {vdd} - v(c4)
bc5b c5b 0 v = {vdd} - v(c5)
bh h 0 v = {vdd}*v(half)
bhb hb 0 v = {vdd}*(1 - v(half))

* itune held by a pmos diode as in the core
vmdac vdd vddd 0
xdac ib_dac c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b h hb itune vddd vss dac
vmt vdd sdiode 0
xdt itune itune sdiode sdiode sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4

* second copy with its pin forced, fed from another 10 ua pin
xdacf ib_core c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b h hb pinf vdd vss dac
vx x 0 0
bpin pinv 0 v = 0.6 + v(x)*({vdd} - 0.9)
vmf pinv pinf 0

.control
set num_threads=1
save i(vmt) i(vmf) i(vmdac) itune ib_dac

* every code, half step off and on
dc vcode 0 63 1
let it0 = i(vmt)
let isup = i(vmdac)
let pin_lo = vecmin(v(itune))
let pin_hi = vecmax(v(itune))
let ib_pin_v = vecmin(v(ib_dac))
alter vhalf dc = 1
dc vcode 0 63 1
let it1 = i(vmt)
let pin_lo1 = vecmin(v(itune))

* kept values in order: code 0, 0 and a half, 1, ...
setplot const
let a = dc1.it0
let b = dc2.it1
let kept = vector(128)
let k = 0
while k < 64
  let kept[2*k] = a[k]
  let kept[2*k+1] = b[k]
  let k = k + 1
end
let mono = 1
let step_max = 0
let code_step_max = 0
let k = 0
while k < 127
  let step = kept[k+1] - kept[k]
  if step <= 0
    let mono = 0
  end
  if step/kept[k] > step_max
    let step_max = step/kept[k]
  end
  if k < 126
    if (kept[k+2] - kept[k])/kept[k] > code_step_max
      let code_step_max = (kept[k+2] - kept[k])/kept[k]
    end
  end
  let k = k + 1
end
let dac_monotonic = mono
let dac_max_step_pct = 100*step_max
let dac_max_code_step_pct = 100*code_step_max
let dac_span = kept[127]/kept[0]
let it_code0_ua = 1e6*a[0]
let it_code32_ua = 1e6*a[32]
let it_code63_ua = 1e6*a[63]
let it_code63h_ua = 1e6*b[63]
let supply_code0_ua = 1e6*dc1.isup[0]
let supply_code63_ua = 1e6*dc1.isup[63]
let itune_v_min = min(dc1.pin_lo, dc2.pin_lo1)

* code 32 with the pin forced from 0.6 v to vdd - 0.3 v
alter vhalf dc = 0
alter vcode dc = 32
dc vx 0 1 0.05
let itf = i(vmf)
let itune_pin_err_pct = 100*(vecmax(itf) - vecmin(itf))/vecmin(itf)

echo "ib_pin_v = $&dc1.ib_pin_v"
echo "itune_v_min = $&const.itune_v_min"
echo "itune_v_max = $&dc1.pin_hi"
echo "itune_pin_err_pct = $&itune_pin_err_pct"
echo "supply_code0_ua = $&const.supply_code0_ua"
echo "supply_code63_ua = $&const.supply_code63_ua"
echo "dac_span = $&const.dac_span"
echo "dac_max_step_pct = $&const.dac_max_step_pct"
echo "dac_max_code_step_pct = $&const.dac_max_code_step_pct"
echo "it_code0_ua = $&const.it_code0_ua"
echo "it_code32_ua = $&const.it_code32_ua"
echo "it_code63_ua = $&const.it_code63_ua"
echo "it_code63h_ua = $&const.it_code63h_ua"
echo "dac_monotonic = $&const.dac_monotonic"
.endc
.end
