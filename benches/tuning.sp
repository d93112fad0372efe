tuning range of the whole analog part

.include $ROOT/cells/biquad.spice
.include $ROOT/cells/hopin_analog.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven enable 0 {vdd}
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
vq0 q0 0 {vdd}
vq1 q1 0 0

vinp source_p 0 dc 0 ac 0.5
vinn source_n 0 dc 0 ac 0.5 180
rinp source_p in_p 50
rinn source_n in_n 50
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
* Tight tolerances: at the default reltol the mirror gates settle only to about a millivolt, which moves It by as much as one code.
option reltol=1e-5 vntol=1e-9 abstol=1e-15
save xdut.bpp xdut.bpn xdut.vip xdut.vin

* kept values as twice the code plus the half step: the ends and the middle carry of each band, and in
* band 0 the first code of every eighth, where the dac's slope changes
* Only band 0 is sampled at every eighth, because the step in w0 follows the tune current and is largest in the
* band with the most capacitance.
setplot const
let supply = @vdd[dc]
compose steps values 0 1 2 16 18 32 34 48 50 63 64 66 80 82 96 98 112 114 126 127 128 129 130 191 192 254 255 256 257 258 319 320 382 383 384 385 386 447 448 510 511
let count = length(steps)
let f0 = vector(count)*0
let found = 1
let k = 0
while k < count
  let step = steps[k]
  let code = floor(step/2)
  let bit = 0
  while bit < 8
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let level = supply*(step - 2*code)
  alter vhalf dc = $&level

  * bp in phase with vi at w0; a second try with longer stepping when the operating point fell to a transient op
  let tries = 0
  set fzero = 0
  while tries < 2
    ac dec 200 3e6 60e6
    let ratio = v(xdut.bpp,xdut.bpn)/v(xdut.vip,xdut.vin)
    let phase = ph(ratio)
    let logf = ln(real(frequency))
    let points = length(phase)
    let fz = 0
    let i = 0
    while i < points - 1
      if phase[i] > 0
        if phase[i+1] <= 0
          if real(ratio[i]) > 0
            let t = phase[i]/(phase[i] - phase[i+1])
            let fz = exp(logf[i] + t*(logf[i+1] - logf[i]))
            let i = points
          end
        end
      end
      let i = i + 1
    end
    set fzero = $&fz
    destroy
    setplot const
    if $fzero > 0
      break
    end
    option itl1=1000 gminsteps=100 srcsteps=100
    let tries = tries + 1
  end
  let f0[k] = $fzero
  if f0[k] = 0
    let found = 0
  end
  let k = k + 1
end

* steps in w0 per whole code inside each band, from neighbours or averaged over the span
let maxstep = 0
let mono = 1
let k = 0
while k < count - 1
  if floor(steps[k+1]/128) = floor(steps[k]/128)
    let span = steps[k+1] - steps[k]
    let rise = f0[k+1]/f0[k]
    if rise <= 1
      let mono = 0
    end
    let st = rise^(2/span) - 1
    if st > maxstep
      let maxstep = st
    end
  end
  let k = k + 1
end

* overlap of each band's top with the next band's bottom
let overlap = 1
let k = 0
while k < count - 1
  if floor(steps[k+1]/128) > floor(steps[k]/128)
    let ov = f0[k]/f0[k+1] - 1
    if ov < overlap
      let overlap = ov
    end
  end
  let k = k + 1
end

if found = 0
  echo "tuning_failed = 1"
else
  let tuning_low_mhz = f0[0]/1e6
  let tuning_high_mhz = f0[count-1]/1e6
  let tuning_code_step_pct = maxstep*100
  let tuning_monotonic = mono
  let tuning_overlap_pct = overlap*100
  echo "tuning_low_mhz = $&tuning_low_mhz"
  echo "tuning_high_mhz = $&tuning_high_mhz"
  echo "tuning_code_step_pct = $&tuning_code_step_pct"
  echo "tuning_monotonic = $&tuning_monotonic"
  echo "tuning_overlap_pct = $&tuning_overlap_pct"
end
let k = 0
while k < count
  let fk = f0[k]/1e6
  let sk = steps[k]
  echo "f0_step_$&sk = $&fk"
  let k = k + 1
end
.endc
.end
