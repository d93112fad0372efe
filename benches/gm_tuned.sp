gm_tuned unit: transconductance, compression, distortion, output conductance, headroom

vdd vdd 0 {vdd}
vcm vcm 0 0.5
ven en 0 {vdd}
venb enb 0 0
vvss vss 0 0

* tuning current from the bias cell and the dac
xbiascell en enb vbias ib_dac ibcore ibcmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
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

* tuning bias of the biquad
xbias itune ibcore ibcmfb vcm pcas ncas nload spcas sncas snload vdd vss core_bias

* unit under test, gm and distortion
vap ainp vcm dc 0 ac 0.5 sin(0 1m 1meg)
van ainn vcm dc 0 ac 0.5 180 sin(0 -1m 1meg)
xa ainp ainn aoutp aoutn itune pcas ncas nload acm en enb vdd vss gm_tuned
xacm aoutp aoutn vcm acm itune ncas vdd vss cmfb
vma aoutp amid 0
rla amid aoutn 1k

* unit under test, output conductance
xb vcm vcm boutp boutn itune pcas ncas nload bcm en enb vdd vss gm_tuned
xbcm boutp boutn vcm bcm itune ncas vdd vss cmfb
iob boutn boutp dc 0 ac 1

.control
set num_threads=1
save i(vma) v(aoutp) v(aoutn) v(boutp) v(boutn)
save @m.xa.xtailp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa.xtailp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xa.xtailn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa.xtailn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xa.xinp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xa.xinn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xa.xcasp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa.xcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xa.xcasn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xa.xcasn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xa.xncasp.msky130_fd_pr__nfet_01v8[vds] @m.xa.xncasp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xa.xncasn.msky130_fd_pr__nfet_01v8[vds] @m.xa.xncasn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xa.xloadp.msky130_fd_pr__nfet_01v8[vds] @m.xa.xloadp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xa.xloadn.msky130_fd_pr__nfet_01v8[vds] @m.xa.xloadn.msky130_fd_pr__nfet_01v8[vdsat]
setplot const
let supply = @vdd[dc]
* dac codes 0, 32 and 63 with the half step
let code_list = vector(3)
let code_list[0] = 0
let code_list[1] = 32
let code_list[2] = 63
let gm_small = vector(3)
let compression = vector(3)
let hd3 = vector(3)
let gm_go = vector(3)
let headroom = vector(3)
let lag = vector(3)
let w = 2*pi*1meg
let a1small = 0
let a1cal = 0
let a1 = 0
let a3 = 0
let rload = 0
let k = 0
while k < 3
  let code = code_list[k]
  let bit = 0
  while bit < 6
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    let inverse = supply - level
    alter vc$&bit dc = $&level
    alter vn$&bit dc = $&inverse
    let bit = bit + 1
  end
  let level = 0
  if k = 2
    let level = supply
  end
  let inverse = supply - level
  alter vh dc = $&level
  alter vhb dc = $&inverse
  alter rla resistance = 10

  * small-signal gm and output conductance at 1 khz, excess phase at 20 mhz
  ac lin 1 20meg 20meg
  let lag[k] = -1000*phase(i(vma))
  destroy all
  ac lin 1 1k 1k
  let gm_ac = 2*mag(i(vma))
  let go = 2/mag(v(boutp)-v(boutn))
  let gm_go[k] = db(gm_ac/go)
  let rload[0] = 4/gm_ac
  destroy all

  * fundamental at 1 mv and at the calibration amplitude
  alter rla resistance = 1k
  alter vap sin = [ 0 0.5m 1meg ]
  alter van sin = [ 0 -0.5m 1meg ]
  tran 1n 3u 1u
  linearize i(vma)
  let a1small[0] = 2*sqrt(mean(i(vma)*sin(w*time))^2 + mean(i(vma)*cos(w*time))^2)
  destroy all
  alter vap sin = [ 0 15.75m 1meg ]
  alter van sin = [ 0 -15.75m 1meg ]
  tran 1n 3u 1u
  linearize i(vma)
  let a1cal[0] = 2*sqrt(mean(i(vma)*sin(w*time))^2 + mean(i(vma)*cos(w*time))^2)
  destroy all
  let gm_small[k] = 1e6*2*a1small/1m
  let compression[k] = 100*(a1cal/31.5m)/(a1small/1m) - 100

  * 100 mv peak in, outputs loaded to swing 100 mv each
  alter vap sin = [ 0 50m 1meg ]
  alter van sin = [ 0 -50m 1meg ]
  alter rla resistance = rload
  tran 1n 3u 1u
  let margin = vector(10)
  let margin[0] = vecmin(@m.xa.xtailp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xa.xtailp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[1] = vecmin(@m.xa.xtailn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xa.xtailn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[2] = vecmin(@m.xa.xinp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xa.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[3] = vecmin(@m.xa.xinn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xa.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[4] = vecmin(@m.xa.xcasp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xa.xcasp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[5] = vecmin(@m.xa.xcasn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xa.xcasn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let margin[6] = vecmin(@m.xa.xncasp.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xncasp.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[7] = vecmin(@m.xa.xncasn.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xncasn.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[8] = vecmin(@m.xa.xloadp.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xloadp.msky130_fd_pr__nfet_01v8[vdsat])
  let margin[9] = vecmin(@m.xa.xloadn.msky130_fd_pr__nfet_01v8[vds] - @m.xa.xloadn.msky130_fd_pr__nfet_01v8[vdsat])
  let headroom[k] = 1000*vecmin(margin)

  linearize i(vma)
  let a1[0] = 2*sqrt(mean(i(vma)*sin(w*time))^2 + mean(i(vma)*cos(w*time))^2)
  let a3[0] = 2*sqrt(mean(i(vma)*sin(3*w*time))^2 + mean(i(vma)*cos(3*w*time))^2)
  let hd3[k] = db(a3/a1)
  destroy all

  let k = k + 1
end
let gm_us = gm_small[1]
echo "gm_us = $&gm_us"
let gm_bottom_us = gm_small[0]
echo "gm_bottom_us = $&gm_bottom_us"
let gm_top_us = gm_small[2]
echo "gm_top_us = $&gm_top_us"
let span = gm_small[2]/gm_small[0]
echo "gm_span = $&span"
let compression_pct = compression[1]
echo "compression_pct = $&compression_pct"
let compression_bottom_pct = compression[0]
echo "compression_bottom_pct = $&compression_bottom_pct"
let compression_top_pct = compression[2]
echo "compression_top_pct = $&compression_top_pct"
let hd3_dbc = hd3[1]
echo "hd3_dbc = $&hd3_dbc"
let hd3_bottom_dbc = hd3[0]
echo "hd3_bottom_dbc = $&hd3_bottom_dbc"
let hd3_top_dbc = hd3[2]
echo "hd3_top_dbc = $&hd3_top_dbc"
let gm_go_db = gm_go[2]
echo "gm_go_db = $&gm_go_db"
let gm_go_bottom_db = gm_go[0]
echo "gm_go_bottom_db = $&gm_go_bottom_db"
let gm_go_code128_db = gm_go[1]
echo "gm_go_code128_db = $&gm_go_code128_db"
let excess_phase_mrad = lag[1]
echo "excess_phase_mrad = $&excess_phase_mrad"
let excess_phase_bottom_mrad = lag[0]
echo "excess_phase_bottom_mrad = $&excess_phase_bottom_mrad"
let excess_phase_top_mrad = lag[2]
echo "excess_phase_top_mrad = $&excess_phase_top_mrad"
let least = vecmin(headroom)
echo "headroom_mv = $&least"
let headroom_bottom_mv = headroom[0]
echo "headroom_bottom_mv = $&headroom_bottom_mv"
let headroom_code128_mv = headroom[1]
echo "headroom_code128_mv = $&headroom_code128_mv"
let headroom_top_mv = headroom[2]
echo "headroom_top_mv = $&headroom_top_mv"
.endc
.end
