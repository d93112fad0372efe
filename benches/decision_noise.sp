decision noise: noise at the limiter inputs during calibration, crossing jitter and frequency error of a decision

vdd vdd 0 {vdd}
vvss vss 0 0
vqe1 qe1 0 {vdd}
vqe1b qe1b 0 0
vqe2 qe2 0 {vdd}
vqe2b qe2b 0 0
vqe4 qe4 0 0
vqe4b qe4b 0 {vdd}

* bias cell and dac, as in the chip
ven en 0 {vdd}
venb enb 0 0
xbias en enb vcm ib_dac ibcore ibcmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold
xhb ib_buf vdd hold
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vn0 c0b 0 {vdd}
vn1 c1b 0 {vdd}
vn2 c2b 0 {vdd}
vn3 c3b 0 {vdd}
vn4 c4b 0 {vdd}
vn5 c5b 0 {vdd}
vh h 0 0
vhb hb 0 {vdd}
xdac ib_dac c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b h hb itune vdd vss dac
vbc1 bc1 0 {vdd}
vbc2 bc2 0 {vdd}
vbc3 bc3 0 {vdd}

* calibration state: tone selected, limiters on, no swap
vsel sel 0 {vdd}
vselb selb 0 0
vsw sw 0 0
vswb swb 0 {vdd}

* tone, 1 V differential for the transfer; the real tone is 400 mVpp
vtp tonep 0 dc 0.5 ac 0.5
vtn tonen 0 dc 0.5 ac 0.5 180
rsp inp 0 50
rsn inn 0 50

.include $ROOT/cells/biquad.spice
xmux inp inn tonep tonen vip vin vcm sel selb vdd vss mux
xcore vip vin sump sumn bpp bpn itune ibcore ibcmfb vcm qe1 qe1b qe2 qe2b qe4 qe4b bc1 bc2 bc3 vdd vss
+ biquad
cloadsp sump 0 100f
cloadsn sumn 0 100f
xtap vip vin bpp bpn tvip tvin tbpp tbpn ib_tap vdd vss tap
xswap tvip tvin tbpp tbpn lap lan lbp lbn sw swb vdd vss swap
xlima lap lan outa en enb ib_lima vdd vss limiter
xlimb lbp lbn outb en enb ib_limb vdd vss limiter

.control
set num_threads=1
let ft = 16e6
let tone_pk = 0.2
let tsample = 25n

* The FSM's search without noise: the band at DAC code 2, then six bits of
* the code, each kept while bp lags vi at the tone. Both orientations then
* agree, so the mean keeps the last code with the half step.
setplot const
let supply = @vdd[dc]
let band = 0
let code = 0
let k = 0
while k < 9
  let trial_band = band
  let trial_code = code
  let half = 0
  if k < 2
    let trial_band = band + 2 ^ (1 - k)
    let trial_code = 2
  end
  if k ge 2
    let trial_code = code + 2 ^ (7 - k)
  end
  if k = 8
    let trial_code = code
    let half = 1
  end
  let bit = 0
  while bit < 6
    let level = supply * (floor(trial_code / 2 ^ bit) - 2 * floor(trial_code / 2 ^ (bit + 1)))
    let inverse = supply - level
    alter vc$&bit dc = $&level
    alter vn$&bit dc = $&inverse
    let bit = bit + 1
  end
  let level = supply * half
  let inverse = supply - level
  alter vh dc = $&level
  alter vhb dc = $&inverse
  let group = 1
  while group < 4
    let level = 0
    if trial_band < group
      let level = supply
    end
    alter vbc$&group dc = $&level
    let group = group + 1
  end
  if k < 8
    ac lin 1 $&ft $&ft
    let phbp = phase((v(bpp) - v(bpn)) / (v(vip) - v(vin)))
    if phbp < 0 & k < 2
      let band = trial_band
    end
    if phbp < 0 & k ge 2
      let code = trial_code
    end
    destroy all
  end
  let k = k + 1
end
echo "band = $&band"
echo "code = $&code"

ac dec 400 8meg 40meg
let phbp = 180 / pi * phase((v(bpp) - v(bpn)) / (v(vip) - v(vin)))
let fz = 0
meas ac fz when phbp=0 cross=1
if fz = 0
  echo "no bandpass phase crossing from 8 to 40 mhz"
  quit 1
end
let w0_mhz = fz / 1e6
echo "w0_mhz = $&w0_mhz"
destroy all

* tone at each limiter input, and each limiter's gain to its last linear stage
ac lin 1 16e6 16e6
let hina_v = mag(v(lap) - v(lan))
let hinb_v = mag(v(lbp) - v(lbn))
let ga_v = mag(v(xlima.a3p) - v(xlima.a3n)) / hina_v
let gb_v = mag(v(xlimb.a3p) - v(xlimb.a3n)) / hinb_v
set hina = "$&hina_v"
set hinb = "$&hinb_v"
set ga = "$&ga_v"
set gb = "$&gb_v"
let tone_a_mv = hina_v * tone_pk * 1e3
let tone_b_mv = hinb_v * tone_pk * 1e3
echo "tone_a_mv_peak = $&tone_a_mv"
echo "tone_b_mv_peak = $&tone_b_mv"
destroy all

* Noise is taken where the limiter is still linear and referred back by its
* gain at the tone, so the band is the band the crossing itself sees.
* The spectrum gives the share common to two pd decisions one tone period
* apart, and the share below 1 MHz, which stays put through a whole decision.
noise v(xlima.a3p, xlima.a3n) vtp dec 20 1k 3g
let na_v = noise2.onoise_total / $ga
set na = "$&na_v"
setplot noise1
let n = length(frequency)
let df = frequency[1, n - 1] - frequency[0, n - 2]
let fm = (frequency[1, n - 1] + frequency[0, n - 2]) / 2
let sm = (onoise_spectrum[1, n - 1] ^ 2 + onoise_spectrum[0, n - 2] ^ 2) / 2
let r0 = mean(sm * df)
let rho_v = mean(sm * df * cos(2 * pi * fm / ft)) / r0
let rho2_v = mean(sm * df * cos(4 * pi * fm / ft)) / r0
let slow_v = mean(sm * df * (fm lt 1e6)) / r0
set rho2_a = "$&rho2_v"
set rho_a = "$&rho_v"
set slow_a = "$&slow_v"
destroy all

noise v(xlimb.a3p, xlimb.a3n) vtp dec 20 1k 3g
let nb_v = noise2.onoise_total / $gb
set nb = "$&nb_v"
setplot noise1
let n = length(frequency)
let df = frequency[1, n - 1] - frequency[0, n - 2]
let fm = (frequency[1, n - 1] + frequency[0, n - 2]) / 2
let sm = (onoise_spectrum[1, n - 1] ^ 2 + onoise_spectrum[0, n - 2] ^ 2) / 2
let r0 = mean(sm * df)
let rho_v = mean(sm * df * cos(2 * pi * fm / ft)) / r0
let rho2_v = mean(sm * df * cos(4 * pi * fm / ft)) / r0
let slow_v = mean(sm * df * (fm lt 1e6)) / r0
set rho2_b = "$&rho2_v"
set rho_b = "$&rho_v"
set slow_b = "$&slow_v"
destroy all

let na = $na
let nb = $nb
let hina = $hina
let hinb = $hinb
let rho_a = $rho_a
let rho_b = $rho_b
let rho2_a = $rho2_a
let rho2_b = $rho2_b
let slow_a = $slow_a
let slow_b = $slow_b
let decision_noise_a_uv = na * 1e6
let decision_noise_b_uv = nb * 1e6
let decision_noise_uv = sqrt(na ^ 2 + nb ^ 2) * 1e6
let jit_a = na / (2 * pi * ft * hina * tone_pk)
let jit_b = nb / (2 * pi * ft * hinb * tone_pk)
let jit = sqrt(jit_a ^ 2 + jit_b ^ 2)
let decision_jitter_ps = jit * 1e12
let phase_err = 2 * pi * ft * jit
let phase_err_mdeg = phase_err * 180 / pi * 1e3
let error_one_pct = phase_err / 2 * 100
let rho = (rho_a * na ^ 2 + rho_b * nb ^ 2) / (na ^ 2 + nb ^ 2)
let rho2 = (rho2_a * na ^ 2 + rho2_b * nb ^ 2) / (na ^ 2 + nb ^ 2)
let slow = (slow_a * na ^ 2 + slow_b * nb ^ 2) / (na ^ 2 + nb ^ 2)
echo "decision_noise_a_uv = $&decision_noise_a_uv"
echo "decision_noise_b_uv = $&decision_noise_b_uv"
echo "decision_noise_uv = $&decision_noise_uv"
echo "decision_jitter_ps = $&decision_jitter_ps"
echo "decision_phase_mdeg = $&phase_err_mdeg"
echo "decision_error_one_pct = $&error_one_pct"
echo "decision_correlation = $&rho"
echo "decision_slow_share = $&slow"

* vote of the last four samples, by monte carlo in units of one decision's
* error: pd changes once a tone period at a random phase to the 40 MHz
* samples, successive decisions share the correlations found above, and a
* tie reads as 0
set rndseed = 11
let trials = 20000
let u = (sunif(vector(trials)) + 1) / 2
let z0 = sgauss(vector(trials))
let z1 = sgauss(vector(trials))
let z2 = sgauss(vector(trials))
let n0 = z0
let n1 = rho * z0 + sqrt(1 - rho ^ 2) * z1
let b12 = (rho - rho2 * rho) / sqrt(1 - rho ^ 2)
let n2 = rho2 * z0 + b12 * z1 + sqrt(abs(1 - rho2 ^ 2 - b12 ^ 2)) * z2
let d1 = floor((tsample - u / ft) * ft) + 1
let d2 = floor((2 * tsample - u / ft) * ft) + 1
let d3 = floor((3 * tsample - u / ft) * ft) + 1
let m1 = (d1 eq 0) * n0 + (d1 eq 1) * n1 + (d1 eq 2) * n2
let m2 = (d2 eq 0) * n0 + (d2 eq 1) * n1 + (d2 eq 2) * n2
let m3 = (d3 eq 0) * n0 + (d3 eq 1) * n1 + (d3 eq 2) * n2
let steps = 121
let pkeep = vector(steps)
let xs = vector(steps)
let j = 0
while j < steps
  let x = -3 + 0.05 * j
  let votes = (x + n0 gt 0) + (x + m1 gt 0) + (x + m2 gt 0) + (x + m3 gt 0)
  let pkeep[j] = mean(votes ge 3)
  let xs[j] = x
  let j = j + 1
end
let x16 = 0
let x50 = 0
let x84 = 0
let j = 1
while j < steps
  let pa = pkeep[j - 1]
  let pb = pkeep[j]
  let xa = xs[j - 1]
  if pa < 0.1587 & pb ge 0.1587
    let x16 = xa + 0.05 * (0.1587 - pa) / (pb - pa)
  end
  if pa < 0.5 & pb ge 0.5
    let x50 = xa + 0.05 * (0.5 - pa) / (pb - pa)
  end
  if pa < 0.8413 & pb ge 0.8413
    let x84 = xa + 0.05 * (0.8413 - pa) / (pb - pa)
  end
  let j = j + 1
end
let vote_width = (x84 - x16) / 2
let decision_error_pct = error_one_pct * vote_width
let decision_bias_pct = -error_one_pct * x50
let calibration_noise_pct = decision_error_pct / sqrt(2)
echo "decision_correlation_2 = $&rho2"
echo "vote_width = $&vote_width"
echo "decision_error_pct = $&decision_error_pct"
echo "decision_bias_pct = $&decision_bias_pct"
echo "calibration_noise_pct = $&calibration_noise_pct"
.endc

.end
