phase path mismatch: limiter offsets, delay mismatch of the limiters and the part of the path ahead of the swap

.param ftone = 20e6
.param amp = 0.033
.csparam ftone = {ftone}

vdd vdd 0 {vdd}
vvss vss 0 0

* bias cell, as in the chip
ven en 0 {vdd}
venb enb 0 0
xbias en enb vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold
xhd ib_dac vdd hold
xhc ib_core vdd hold
xhm ib_cmfb vdd hold
xhb ib_buf vdd hold

* swap state
vswsel swsel 0 dc 0
bsw sw 0 v = v(swsel) * {vdd}
bswb swb 0 v = (1 - v(swsel)) * {vdd}

* vi and bp in phase, each at the tone's amplitude at vi
* Each sine starts from zero at its zero crossing, so the start-up step of
* the tap coupling is the same on both paths.
bvip vip_src 0 v = v(vcm) + (time > 10n ? {amp} / 2 * sin(2 * pi * {ftone} * (time - 10n)) : 0)
bvin vin_src 0 v = v(vcm) - (time > 10n ? {amp} / 2 * sin(2 * pi * {ftone} * (time - 10n)) : 0)
vacvi vip_src vip_ac dc 0 ac 0.5
vacvin vin_src vin_ac dc 0 ac 0.5 180
vacbp vip_src bpp_ac dc 0 ac 0.5
vacbn vin_src bpn_ac dc 0 ac 0.5 180
rvip vip_ac vip 1k
rvin vin_ac vin 1k
rbpp bpp_ac bpp 1k
rbpn bpn_ac bpn 1k
cvip vip 0 0.5p
cvin vin 0 0.5p
cbpp bpp 0 0.5p
cbpn bpn 0 0.5p

* path under test
xtap vip vin bpp bpn tvip tvin tbpp tbpn ib_tap vdd vss tap
xswap tvip tvin tbpp tbpn lap lan lbp lbn sw swb vdd vss swap
xlima lap lan outa en enb ib_lima vdd vss limiter
xlimb lbp lbn outb en enb ib_limb vdd vss limiter
xpd outa outb q vdd vss pd
bqa qa 0 v = v(outa) / {vdd}
bqb qb 0 v = v(outb) / {vdd}

* offset loops: each limiter's last linear stage pulls the input of its second
* stage to balance, because the first stage reaches it through a coupling
* capacitor. Only the first operating point uses them.
gosa xlima.b1p xlima.b1n xlima.a3p xlima.a3n 100u
gosb xlimb.b1p xlimb.b1n xlimb.a3p xlimb.a3n 100u

.control
set num_threads=1
save qa qb v(xlima.b1p) v(xlima.b1n) v(xlimb.b1p) v(xlimb.b1n) v(lap) v(lan) v(lbp) v(lbn) v(vip) v(vin) v(bpp) v(bpn)
setplot const
let ft = ftone
let lost = 0

* offset of each limiter at its second stage
op
let second_a = v(xlima.b1p) - v(xlima.b1n)
let second_b = v(xlimb.b1p) - v(xlimb.b1n)
set second_a = "$&second_a"
set second_b = "$&second_b"
destroy all
alter gosa gain = 0
alter gosb gain = 0

* linear part ahead of the limiters, both orientations
* sw = 0 takes vi to limiter a and bp to limiter b, sw = 1 the reverse.
let ph = vector(4)
let mg = vector(4)
let j = 0
while j < 4
  let state = floor(j / 2)
  let from_bp = j - 2 * state
  alter vswsel dc = $&state
  let level = 0.5 * from_bp
  alter vacbp acmag = $&level
  alter vacbn acmag = $&level
  let level = 0.5 - level
  alter vacvi acmag = $&level
  alter vacvin acmag = $&level
  ac lin 1 $&ft $&ft
  let h = (v(lap) - v(lan)) / (v(vip) - v(vin))
  if from_bp = 1
    let h = (v(lap) - v(lan)) / (v(bpp) - v(bpn))
  end
  if state = 1 & from_bp = 0
    let h = (v(lbp) - v(lbn)) / (v(vip) - v(vin))
  end
  if state = 0 & from_bp = 1
    let h = (v(lbp) - v(lbn)) / (v(bpp) - v(bpn))
  end
  let ph[j] = phase(h)
  let mg[j] = mag(h)
  if j = 0
    let first_a = mag(v(xlima.b1p) - v(xlima.b1n)) / mag(v(lap) - v(lan))
    set first_a = "$&first_a"
  end
  if j = 1
    let first_b = mag(v(xlimb.b1p) - v(xlimb.b1n)) / mag(v(lbp) - v(lbn))
    set first_b = "$&first_b"
  end
  destroy all
  let j = j + 1
end
alter vswsel dc = 0
alter vacbp acmag = 0.5
alter vacbn acmag = 0.5
alter vacvi acmag = 0.5
alter vacvin acmag = 0.5

* vi path delay less bp path delay, and bp gain over vi gain, ahead of the swap
let tap_skew_ps = (ph[1] + ph[3] - ph[0] - ph[2]) / 2 / (2 * pi * ft) * 1e12
let tap_gain_mismatch_pct = ((mg[1] + mg[3]) / (mg[0] + mg[2]) - 1) * 100
let tap_gain = mean(mg)
echo "tap_skew_ps = $&tap_skew_ps"
echo "tap_gain_mismatch_pct = $&tap_gain_mismatch_pct"
echo "tap_gain = $&tap_gain"

* input-referred offsets, through the first stage's gain at the tone
let offset_a_mv = $second_a / $first_a * 1e3
let offset_b_mv = $second_b / $first_b * 1e3
echo "offset_a_mv = $&offset_a_mv"
echo "offset_b_mv = $&offset_b_mv"
let offset_tap_a_mv = offset_a_mv / tap_gain
let offset_tap_b_mv = offset_b_mv / tap_gain
echo "offset_tap_a_mv = $&offset_tap_a_mv"
echo "offset_tap_b_mv = $&offset_tap_b_mv"

* rising edges of both limiters with vi and bp in phase, in each orientation
* The edges are read from a time half a period away from any crossing, and
* the mean over ten periods is taken.
let periods = 10
let start = 10n + 20.5 / ft
let stop = start + (periods + 1) / ft
let skew = vector(2)
let s = 0
while s < 2
  alter vswsel dc = $&s
  tran 0.1n $&stop 0 20p
  let total = 0
  let k = 1
  while k le periods
    let ta = 0
    let tb = 0
    meas tran ta when v(qa)=0.5 rise=$&k from=$&start
    meas tran tb when v(qb)=0.5 rise=$&k from=$&start
    if ta = 0 | tb = 0
      let lost = 1
    end
    let total = total + ta - tb
    let k = k + 1
  end
  let skew[s] = total / periods
  destroy all
  let s = s + 1
end
alter vswsel dc = 0

* In the mean of the two orientations the limiters' own delays and offsets
* cancel, and what is left is the part ahead of the swap.
let limiter_skew_ps = (skew[0] + skew[1]) / 2 * 1e12
let residual_ps = (skew[0] - skew[1]) / 2 * 1e12
let residual_pct = pi * ft * residual_ps * 1e-12 * 100
let orientation_pct = pi * ft * limiter_skew_ps * 1e-12 * 100
if lost = 1
  echo "a measure found no event"
  quit 1
end
echo "limiter_skew_ps = $&limiter_skew_ps"
echo "orientation_error_pct = $&orientation_pct"
echo "residual_ps = $&residual_ps"
echo "residual_pct = $&residual_pct"
.endc

.end
