biquad core: net alpha and passband at the ends of every band

vdd vdd 0 {vdd}
vvss vss 0 0
vcm vcm 0 0.5
vqe1 qe1 0 {vdd}
vqe1b qe1b 0 0
vqe2 qe2 0 {vdd}
vqe2b qe2b 0 0
vqe4 qe4 0 0
vqe4b qe4b 0 {vdd}

* tuning bias from the bias cell and the dac
ven en 0 {vdd}
venb enb 0 0
xbias en enb vbias ib_dac ibcore ibcmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold
xhb ib_buf vdd hold
xht ib_tap vdd hold
xha ib_lima vdd hold
xhl ib_limb vdd hold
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

* extremes = 1 runs the lowest and highest band ends only, for the extracted core
.param extremes = 0
.csparam extremes = {extremes}

vip vip vcm dc 0 ac 0.5
vin vin vcm dc 0 ac 0.5 180

.include $ROOT/cells/biquad.spice
xdut vip vin sump sumn bpp bpn itune ibcore ibcmfb vcm qe1 qe1b qe2 qe2b qe4 qe4b bc1 bc2 bc3 vdd vss
+ biquad

* buffer gates on sum, tap gates on bp
cloadsp sump 0 100f
cloadsn sumn 0 100f
ctapbp bpp 0 10f
ctapbn bpn 0 10f

.control
set num_threads=1
save v(vip) v(vin) v(bpp) v(bpn) v(sump) v(sumn) i(vip) i(vdd)
setplot const
let supply = @vdd[dc]

* the ends of each band: dac code 0, then code 63 with the half step
let count = 8
let f0 = vector(count)
let alpha = vector(count)
let sgn = vector(count)
let gain5 = vector(count)
let gain60 = vector(count)
let fm = 0
let hreflin = 0
let stride = 1
if extremes = 1
  let stride = count - 1
end
let k = 0
while k < count
  let band = floor(k/2)
  let top = k - 2*band
  let level = supply*top
  let inverse = supply - level
  let bit = 0
  while bit < 6
    alter vc$&bit dc = $&level
    alter vn$&bit dc = $&inverse
    let bit = bit + 1
  end
  alter vh dc = $&level
  alter vhb dc = $&inverse
  let group = 1
  while group < 4
    let level = 0
    if band < group
      let level = supply
    end
    alter vbc$&group dc = $&level
    let group = group + 1
  end

  ac dec 200 100k 70meg
  let phbp = 180/pi*phase((v(bpp)-v(bpn))/(v(vip)-v(vin)))
  let hdb = db((v(sump)-v(sumn))/(v(vip)-v(vin)))
  let fz = 0
  meas ac fz when phbp=0 cross=1
  if fz = 0
    echo "no bandpass phase crossing below 70 mhz"
    quit 1
  end
  meas ac href find hdb at=100k
  meas ac g5 find hdb at=5meg
  meas ac g60 find hdb at=60meg
  let fm[0] = fz
  let f0[k] = fz
  let gain5[k] = g5
  let gain60[k] = g60
  let hreflin[0] = 10^(href/20)
  destroy all
  ac lin 1 $&fm $&fm
  let alpha[k] = 100*mag((v(sump)-v(sumn))/(v(vip)-v(vin)))/hreflin
  let sgn[k] = cos(phase((v(sump)-v(sumn))/(v(vip)-v(vin))))
  destroy all
  let k = k + stride
end

let worst_low = 0
let worst_high = 0
let k = 0
while k < count
  let band = floor(k/2)
  if k - 2*band = 0
    set tag = low_band$&band
    if alpha[k] > worst_low
      let worst_low = alpha[k]
    end
  else
    set tag = high_band$&band
    if alpha[k] > worst_high
      let worst_high = alpha[k]
    end
  end
  let f0_mhz = f0[k]/1e6
  let alpha_pct = alpha[k]
  let alpha_signed_pct = alpha[k]*sgn[k]
  let depth_db = -db(alpha[k]/100)
  let gain_5mhz_db = gain5[k]
  let gain_60mhz_db = gain60[k]
  echo "f0_mhz_$tag = $&f0_mhz"
  echo "depth_db_$tag = $&depth_db"
  echo "alpha_pct_$tag = $&alpha_pct"
  echo "alpha_signed_pct_$tag = $&alpha_signed_pct"
  echo "gain_5mhz_db_$tag = $&gain_5mhz_db"
  echo "gain_60mhz_db_$tag = $&gain_60mhz_db"
  let k = k + stride
end
let worst = worst_low
if worst_high > worst
  let worst = worst_high
end
echo "alpha_pct_low = $&worst_low"
echo "alpha_pct_high = $&worst_high"
echo "alpha_pct_worst = $&worst"

.endc
.end
