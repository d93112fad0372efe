phase detector path: taps, swap and both limiters into pd, phase threshold in each swap state

.param amp = 0.02
.param span = 1.2
.param tstart = 0.3u
.param tramp = 2.2u

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* bias cell, as in the chip
vbiasen bias_en 0 {vdd}
vbiasenb bias_enb 0 0
xbias bias_en bias_enb vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd 0 bias
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold
xhd ib_dac vdd hold
xhc ib_core vdd hold
xhm ib_cmfb vdd hold
xhb ib_buf vdd hold

* controls through kit inverters
vswsel swsel 0 dc 0
vlimsel limsel 0 dc 1
bsw sw_in 0 v = v(swsel) * {vdd}
blim lim_in 0 v = v(limsel) * {vdd}
xisw sw_in 0 0 vdd vdd swb sky130_fd_sc_hd__inv_1
xisw2 swb 0 0 vdd vdd sw sky130_fd_sc_hd__inv_1
xilim lim_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xilim2 enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* vi and bp, bp lagging vi by a phase that ramps through zero
* Each sine starts from zero at its own zero crossing, so the start-up step
* of the tap coupling is the same on both paths and cancels in the phase.
vfreq freq 0 dc 16e6
bphase phase 0 v = {span} * (time < {tstart} ? -1 : min(1, -1 + 2 * (time - {tstart}) / {tramp}))
bargvi argvi 0 v = 2 * pi * v(freq) * (time - 10n)
bargbp argbp 0 v = 2 * pi * v(freq) * (time - 10n) - v(phase) * pi / 180
bvip vip_src 0 v = v(vcm) + (v(argvi) > 0 ? {amp} / 2 * sin(v(argvi)) : 0)
bvin vin_src 0 v = v(vcm) - (v(argvi) > 0 ? {amp} / 2 * sin(v(argvi)) : 0)
bbpp bpp_src 0 v = v(vcm) + (v(argbp) > 0 ? {amp} / 2 * sin(v(argbp)) : 0)
bbpn bpn_src 0 v = v(vcm) - (v(argbp) > 0 ? {amp} / 2 * sin(v(argbp)) : 0)
vprobe bpp_src bpp_ac dc 0 ac 1
rvip vip_src vip 1k
rvin vin_src vin 1k
rbpp bpp_ac bpp 1k
rbpn bpn_src bpn 1k
cvip vip 0 0.5p
cvin vin 0 0.5p
cbpp bpp 0 0.5p
cbpn bpn 0 0.5p

* path under test
xtap vip vin bpp bpn tvip tvin tbpp tbpn ib_tap vdd 0 tap
xswap tvip tvin tbpp tbpn lap lan lbp lbn sw swb vdd 0 swap
xlima lap lan outa en enb ib_lima vdda 0 limiter
xlimb lbp lbn outb en enb ib_limb vdd 0 limiter
xpd outa outb q vdd 0 pd
bq q_level 0 v = v(q) / {vdd}
blimin lim_in_a 0 v = v(lap) - v(lan)

.control
set num_threads=1
save q_level phase lim_in_a bpp bpp_ac vdda#branch

* tap load on bp, limiters off
* With them on, the operating point balances both limiters at their trip
* point, where a small-signal load means nothing.
alter vlimsel dc = 0
ac lin 1 20e6 20e6
let yload = (v(bpp_ac) - v(bpp)) / 1k / v(bpp)
let cload = imag(yload) / (2 * pi * 20e6) - 0.5p
let tap_ff = cload * 1e15
echo "tap_load_ff = $&tap_ff"
destroy all
alter vlimsel dc = 1

* pd decides once a period, so a flip is seen up to one period's phase step
* after the threshold: half a step is taken off each reading.

* 16 MHz, sw = 0
alter vfreq dc = 16e6
alter vswsel dc = 0
tran 0.1n 2.5u 0 20p
let tq = -1
let tl = -1
meas tran tq when v(q_level)=0.5 cross=1 from=0.35u
meas tran tl when v(q_level)=0.5 cross=LAST from=0.35u
if tq > 0
  meas tran phfirst find v(phase) at=tq
  meas tran phlast find v(phase) at=tl
  let phq = (phfirst + phlast) / 2 - 0.0341
  set th0 = "$&phq"
  echo "threshold_sw0_16mhz_deg = $&phq"
  let spread = abs(phlast - phfirst)
  echo "spread_sw0_16mhz_deg = $&spread"
else
  set th0 = -999
  echo "threshold_sw0_16mhz_deg = missing"
end
meas tran amp_a pp v(lim_in_a) from=2u to=2.5u
let lim_mv = amp_a * 500
echo "limiter_input_mv_peak = $&lim_mv"
meas tran ion avg vdda#branch from=2u to=2.5u
let ion_ua = -ion * 1e6
echo "limiter_on_ua = $&ion_ua"
destroy all

* 16 MHz, sw = 1
alter vfreq dc = 16e6
alter vswsel dc = 1
tran 0.1n 2.5u 0 20p
let tq = -1
let tl = -1
meas tran tq when v(q_level)=0.5 cross=1 from=0.35u
meas tran tl when v(q_level)=0.5 cross=LAST from=0.35u
if tq > 0
  meas tran phfirst find v(phase) at=tq
  meas tran phlast find v(phase) at=tl
  let phq = (phfirst + phlast) / 2 - 0.0341
  set th1 = "$&phq"
  echo "threshold_sw1_16mhz_deg = $&phq"
  let spread = abs(phlast - phfirst)
  echo "spread_sw1_16mhz_deg = $&spread"
else
  set th1 = -999
  echo "threshold_sw1_16mhz_deg = missing"
end
destroy all
if $th0 < -900 | $th1 < -900
  echo "residual_16mhz_deg = missing"
  echo "delay_mismatch_16mhz_ps = missing"
else
  let residual = ($th0 + $th1) / 2
  let skew_ps = ($th0 - $th1) / 2 / 360 / 16e6 * 1e12
  echo "residual_16mhz_deg = $&residual"
  echo "delay_mismatch_16mhz_ps = $&skew_ps"
end

* 24 MHz, sw = 0
alter vfreq dc = 24e6
alter vswsel dc = 0
tran 0.1n 2.5u 0 20p
let tq = -1
let tl = -1
meas tran tq when v(q_level)=0.5 cross=1 from=0.35u
meas tran tl when v(q_level)=0.5 cross=LAST from=0.35u
if tq > 0
  meas tran phfirst find v(phase) at=tq
  meas tran phlast find v(phase) at=tl
  let phq = (phfirst + phlast) / 2 - 0.0227
  set th0 = "$&phq"
  echo "threshold_sw0_24mhz_deg = $&phq"
  let spread = abs(phlast - phfirst)
  echo "spread_sw0_24mhz_deg = $&spread"
else
  set th0 = -999
  echo "threshold_sw0_24mhz_deg = missing"
end
meas tran amp_a pp v(lim_in_a) from=2u to=2.5u
let lim_mv = amp_a * 500
echo "limiter_input_mv_peak = $&lim_mv"
meas tran ion avg vdda#branch from=2u to=2.5u
let ion_ua = -ion * 1e6
echo "limiter_on_ua = $&ion_ua"
destroy all

* 24 MHz, sw = 1
alter vfreq dc = 24e6
alter vswsel dc = 1
tran 0.1n 2.5u 0 20p
let tq = -1
let tl = -1
meas tran tq when v(q_level)=0.5 cross=1 from=0.35u
meas tran tl when v(q_level)=0.5 cross=LAST from=0.35u
if tq > 0
  meas tran phfirst find v(phase) at=tq
  meas tran phlast find v(phase) at=tl
  let phq = (phfirst + phlast) / 2 - 0.0227
  set th1 = "$&phq"
  echo "threshold_sw1_24mhz_deg = $&phq"
  let spread = abs(phlast - phfirst)
  echo "spread_sw1_24mhz_deg = $&spread"
else
  set th1 = -999
  echo "threshold_sw1_24mhz_deg = missing"
end
destroy all
if $th0 < -900 | $th1 < -900
  echo "residual_24mhz_deg = missing"
  echo "delay_mismatch_24mhz_ps = missing"
else
  let residual = ($th0 + $th1) / 2
  let skew_ps = ($th0 - $th1) / 2 / 360 / 24e6 * 1e12
  echo "residual_24mhz_deg = $&residual"
  echo "delay_mismatch_24mhz_ps = $&skew_ps"
end

* limiter off
alter vlimsel dc = 0
tran 1n 1u
meas tran ioff avg vdda#branch from=0.5u to=1u
let ioff_ua = -ioff * 1e6
echo "limiter_off_ua = $&ioff_ua"
.endc

.end
