decision noise: noise at the limiter inputs during calibration, crossing jitter and frequency error of a decision

vdd vdd 0 {vdd}
vvss vss 0 0
vcm vcm 0 0.5

* biquad bias, ideal
iit itune 0 dc 20u
icore ibcore 0 dc 10u
icmfb ibcmfb 0 dc 10u
vqe1 qe1 0 {vdd}
vqe1b qe1b 0 0
vqe2 qe2 0 {vdd}
vqe2b qe2b 0 0
vqe4 qe4 0 0
vqe4b qe4b 0 {vdd}

* path bias sinks, as the bias cell's nmos mirrors
iref vdd nref 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntap ib_tap nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlima ib_lima nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlimb ib_limb nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration state: tone selected, limiters on, no swap
vsel sel 0 {vdd}
vselb selb 0 0
vsw sw 0 0
vswb swb 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* tone, 1 V differential for the transfer; the real tone is 400 mVpp
vtp tonep 0 dc 0.5 ac 0.5
vtn tonen 0 dc 0.5 ac 0.5 180
rsp inp 0 50
rsn inn 0 50

.include $ROOT/cells/biquad.spice
xmux inp inn tonep tonen vip vin vcm sel selb vdd vss mux
xcore vip vin sump sumn bpp bpn itune ibcore ibcmfb vcm qe1 qe1b qe2 qe2b qe4 qe4b vss vdd vdd vdd vss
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

* w0 onto the tone in band 1, where the fsm places 16 mhz
set itv = 20u
let k = 0
while k < 5
  alter iit dc = $itv
  ac dec 400 8meg 40meg
  let phbp = 180 / pi * phase((v(bpp) - v(bpn)) / (v(vip) - v(vin)))
  meas ac fz when phbp=0 cross=1
  let itnew = $itv * (ft / fz) ^ 2
  let w0_mhz = fz / 1e6
  set itv = "$&itnew"
  set w0 = "$&w0_mhz"
  destroy all
  let k = k + 1
end
alter iit dc = $itv
echo "w0_mhz = $w0"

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
