dac transfer over every code

vsup vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
venb enb 0 0
xbias en enb vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold
vmb vdd sb 0
xhb ib_buf sb hold
vmt vdd st 0
xht ib_tap st hold
vmc vdd sc 0
xhc ib_cmfb sc hold
vma vdd sa 0
xha ib_lima sa hold
vml vdd sl 0
xhl ib_limb sl hold

* code and half step from ideal sources
vcode code 0 0
vhalf half 0 0
bc0 c0 0 v = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bc1 c1 0 v = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bc2 c2 0 v = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bc3 c3 0 v = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bc4 c4 0 v = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
bc5 c5 0 v = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
bc6 c6 0 v = {vdd}*(floor((v(code)+0.25)/64) - 2*floor((v(code)+0.25)/128))
bc7 c7 0 v = {vdd}*(floor((v(code)+0.25)/128) - 2*floor((v(code)+0.25)/256))
bc0b c0b 0 v = {vdd} - v(c0)
bc1b c1b 0 v = {vdd} - v(c1)
bc2b c2b 0 v = {vdd} - v(c2)
bc3b c3b 0 v = {vdd} - v(c3)
bc4b c4b 0 v = {vdd} - v(c4)
bc5b c5b 0 v = {vdd} - v(c5)
bc6b c6b 0 v = {vdd} - v(c6)
bc7b c7b 0 v = {vdd} - v(c7)
bh h 0 v = {vdd}*v(half)
bhb hb 0 v = {vdd}*(1 - v(half))

* itune held by a pmos diode as in the core
vmdac vdd vddd 0
xdac ib_dac c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b c6 c6b c7 c7b h hb itune vddd vss dac
vmt_itune vdd sdiode 0
xdt itune itune sdiode sdiode sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second copy with its pin forced over the allowed range
xdacf ib_core c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b c6 c6b c7 c7b h hb pinf vdd vss dac
vx x 0 0
bpin pinv 0 v = 0.4 + v(x)*({vdd} - 0.7)
vmf pinv pinf 0

.control
set num_threads=1
save i(vmt_itune) i(vmf) itune ib_dac i(vmdac)

* every code, half step off and on
dc vcode 0 255 1
let it0 = i(vmt_itune)
let ib_pin_v = vecmin(v(ib_dac))
let isup = i(vmdac)
let itune_v_lo = vecmin(v(itune))
let itune_v_hi = vecmax(v(itune))
alter vhalf dc = 1
dc vcode 0 255 1
let it1 = dc2.i(vmt_itune)
setplot const
let s0 = sqrt(dc1.it0)
let s1 = sqrt(dc2.it1)
let mono = 1
let maxstep = 0
let k = 0
while k < 255
  let st = (s0[k+1] - s0[k])/s0[k]
  if st > maxstep
    let maxstep = st
  end
  if s1[k] <= s0[k]
    let mono = 0
  end
  if s0[k+1] <= s1[k]
    let mono = 0
  end
  let k = k + 1
end
if s1[255] <= s0[255]
  let mono = 0
end
let dac_monotonic = mono
let dac_max_step_pct = maxstep*100
let it_code0_ua = dc1.it0[0]*1e6
let it_code128_ua = dc1.it0[128]*1e6
let it_code255_ua = dc1.it0[255]*1e6
let it_code255h_ua = dc2.it1[255]*1e6
let ideal0 = 63*(258/513.5)^3
let ideal255 = 63*(513/513.5)^3
let law_err0_pct = (it_code0_ua/ideal0 - 1)*100
let law_err255_pct = (it_code255_ua/ideal255 - 1)*100
* code 128 with the pin forced from 0.4 v to vdd - 0.3 v
alter vhalf dc = 0
alter vcode dc = 128
dc vx 0 1 0.05
let itf = i(vmf)
let ref = dc1.it0[128]
let itune_pin_err_pct = 100*vecmax(abs(itf - ref))/ref
let itune_lo_pct = 100*(itf[0]/ref - 1)
let itune_hi_pct = 100*(itf[20]/ref - 1)
echo "itune_pin_err_pct = $&itune_pin_err_pct"
echo "itune_lo_pct = $&itune_lo_pct"
echo "itune_hi_pct = $&itune_hi_pct"
echo "ib_pin_v = $&dc1.ib_pin_v"
let supply_code0_ua = dc1.isup[0]*1e6
let supply_code255_ua = dc1.isup[255]*1e6
echo "supply_code0_ua = $&supply_code0_ua"
echo "supply_code255_ua = $&supply_code255_ua"
echo "itune_v_min = $&dc1.itune_v_lo"
echo "itune_v_max = $&dc1.itune_v_hi"
echo "dac_monotonic = $&dac_monotonic"
echo "dac_max_step_pct = $&dac_max_step_pct"
echo "it_code0_ua = $&it_code0_ua"
echo "it_code128_ua = $&it_code128_ua"
echo "it_code255_ua = $&it_code255_ua"
echo "it_code255h_ua = $&it_code255h_ua"
echo "law_err0_pct = $&law_err0_pct"
echo "law_err255_pct = $&law_err255_pct"
.endc
.end
