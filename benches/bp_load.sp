bp load of the limiter path with the limiters on and off, at the calibration tone

* calibration tone, 63 mVpp differential
.param ftone = 20e6
.param amp = 0.0315

vdd vdd 0 {vdd}
vcm vcm 0 0.5

* bias sinks, as the bias cell's nmos mirrors
iref vdd nref 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntap ib_tap nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlima ib_lima nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlimb ib_limb nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* controls through kit inverters
vswsel swsel 0 dc 0
vlimsel limsel 0 dc 1
bsw sw_in 0 v = v(swsel) * {vdd}
blim lim_in 0 v = v(limsel) * {vdd}
xisw sw_in 0 0 vdd vdd swb sky130_fd_sc_hd__inv_1
xisw2 swb 0 0 vdd vdd sw sky130_fd_sc_hd__inv_1
xilim lim_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xilim2 enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* tone on vi and bp, bp in phase with vi as at w0
* The tone divider leaves about 1.4 kOhm at vi at 20 MHz. At w0 the bp node
* is resistive, 1/(2 gm2) a side with gm2 = 251 uS, so 2 kOhm.
bvip vip_src 0 v = v(vcm) + {amp} / 2 * sin(2 * pi * {ftone} * time)
bvin vin_src 0 v = v(vcm) - {amp} / 2 * sin(2 * pi * {ftone} * time)
rvip vip_src vip 1.4k
rvin vin_src vin 1.4k
rbpp vcm_bpp bpp 2k
rbpn vcm_bpn bpn 2k
bbpp vcm_bpp 0 v = v(vcm) + {amp} / 2 * sin(2 * pi * {ftone} * time)
bbpn vcm_bpn 0 v = v(vcm) - {amp} / 2 * sin(2 * pi * {ftone} * time)

* current into the path at bp, per side from the differential part
vmbpp bpp bpp_pin dc 0
vmbpn bpn bpn_pin dc 0

* path under test
xtap vip vin bpp_pin bpn_pin tvip tvin tbpp tbpn ib_tap vdd 0 tap
xswap tvip tvin tbpp tbpn lap lan lbp lbn sw swb vdd 0 swap
xlima lap lan outa en enb ib_lima vdd 0 limiter
xlimb lbp lbn outb en enb ib_limb vdd 0 limiter

.control
set num_threads=1
option klu
save bpp bpn vmbpp#branch vmbpn#branch
let fw = 2 * pi * 20e6
let loads = vector(3)

* The operating point balances running limiters at their trip point, where a
* small-signal load means nothing, so the load is the fundamental of the
* current drawn in a transient, over whole periods after the coupling settles.
let k = 0
while k < 3
  if k = 0
    alter vlimsel dc = 1
    alter vswsel dc = 0
  end
  if k = 1
    alter vlimsel dc = 1
    alter vswsel dc = 1
  end
  if k = 2
    alter vlimsel dc = 0
    alter vswsel dc = 0
  end
  tran 0.1n 2u 0 50p
  let vd = v(bpp) - v(bpn)
  let id = (vmbpp#branch - vmbpn#branch) / 2
  let vc = vd * cos(fw * time)
  let vs = vd * sin(fw * time)
  let ic = id * cos(fw * time)
  let is = id * sin(fw * time)
  meas tran vre integ vc from=1u to=2u
  meas tran vim integ vs from=1u to=2u
  meas tran ire integ ic from=1u to=2u
  meas tran iim integ is from=1u to=2u
  let yim = (ire * vim - iim * vre) / (vre ^ 2 + vim ^ 2)
  let loads[k] = 2 * yim / fw * 1e15
  destroy all
  let k = k + 1
end

let bp_load_on_ff = loads[0]
let bp_load_on_swap_ff = loads[1]
let bp_load_off_ff = loads[2]
let bp_load_change_ff = loads[2] - loads[0]
let bp_load_change_swap_ff = loads[2] - loads[1]
echo "bp_load_on_ff = $&bp_load_on_ff"
echo "bp_load_on_swap_ff = $&bp_load_on_swap_ff"
echo "bp_load_off_ff = $&bp_load_off_ff"
echo "bp_load_change_ff = $&bp_load_change_ff"
echo "bp_load_change_swap_ff = $&bp_load_change_swap_ff"
.endc

.end
