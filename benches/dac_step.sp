dac steps into the biquad

.include $ROOT/cells/biquad.spice

vss vss 0 0
venb enb 0 0
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold

* code and half step through kit inverters, as in hopin_analog
* 0 to 1 at 1 us and back at 1.5 us, the half step at 2 us and 2.5 us, 31 to 32 at 3.5 us and back at 4 us
vsup vdd 0 {vdd}
ven en vdd 0
vs0 s0 0 pwl(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 3u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd})
vs1 s1 0 pwl(0 0 3u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd})
vs5 s5 0 pwl(0 0 3.5u 0 3.5001u {vdd} 4u {vdd} 4.0001u 0)
vsh sh 0 pwl(0 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0)
.subckt receiver in t b vdd vss
xb in vss vss vdd vdd b sky130_fd_sc_hd__inv_1
xt b vss vss vdd vdd t sky130_fd_sc_hd__inv_1
.ends receiver
xr0 s0 c0 c0b vdd vss receiver
xr1 s1 c1 c1b vdd vss receiver
xr2 s1 c2 c2b vdd vss receiver
xr3 s1 c3 c3b vdd vss receiver
xr4 s1 c4 c4b vdd vss receiver
xr5 s5 c5 c5b vdd vss receiver
xrh sh h hb vdd vss receiver

* dac into the biquad's itune diode, band 0
xbias en enb vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
xhb ib_buf vdd hold
xht ib_tap vdd hold
xha ib_lima vdd hold
xhl ib_limb vdd hold
xdac ib_dac c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b h hb its vdd vss dac
vmstep itq its 0
cw_itune itq vss 15f
xbq vcm vcm sump sumn bpp bpn itq ib_core ib_cmfb vcm vdd 0 vdd 0 0 vdd vdd vdd vdd vdd vss biquad

.control
set num_threads=1
* single steps: last time outside 0.1% of the step, of the dac current and of the itune node that
* the tails mirror, and the error left at 100 ns
* Tight tolerances: 0.1% of a one-code step is about 2e-5 of the dac current and 2 uV at itune,
* below the default resolution. A run at reltol=1e-7 settles within 2 ns of this one.
option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
save i(vmstep) itq
tran 1n 4.5u 0 2n
let it = i(vmstep)
* meas keeps 7 digits, so itune is taken from its starting value
let vt = v(itq) - v(itq)[0]
compose edges values 1u 1.5u 2u 2.5u 3.5u 4u
let current_settle_ns = 0
let itune_settle_ns = 0
let dac_err100_pct = 0
let found = 1
let k = 0
while k < 6
  let ts = edges[k]
  let te = ts + 0.49u
  let tb1 = ts - 0.05u
  let tb2 = ts - 0.001u
  let ta1 = te - 0.04u
  let t100 = ts + 100n
  let before = -1
  let after = -1
  let at100 = -1
  let vbefore = -1
  let vafter = -1
  meas tran before avg it from=$&tb1 to=$&tb2
  meas tran after avg it from=$&ta1 to=$&te
  meas tran at100 find it at=$&t100
  meas tran vbefore avg vt from=$&tb1 to=$&tb2
  meas tran vafter avg vt from=$&ta1 to=$&te
  if (before = -1) or (after = -1) or (at100 = -1) or (vbefore = -1) or (vafter = -1)
    let found = 0
    echo "measure failed at edge $&k"
  end
  let window = (time gt ts) and (time lt te)
  let change = abs(after - before)
  let out = (abs(it - after) gt 0.001*change) and window
  let settle = (vecmax(time*out) - ts)*1e9
  let vchange = abs(vafter - vbefore)
  let vout = (abs(vt - vafter) gt 0.001*vchange) and window
  let vsettle = (vecmax(time*vout) - ts)*1e9
  let err = 100*abs(at100 - after)/change
  let step_ua = 1e6*(after - before)
  if found = 1
    echo "step_ua_edge$&k = $&step_ua"
    echo "current_settle_ns_edge$&k = $&settle"
    echo "itune_settle_ns_edge$&k = $&vsettle"
  end
  if settle > current_settle_ns
    let current_settle_ns = settle
  end
  if vsettle > itune_settle_ns
    let itune_settle_ns = vsettle
  end
  if err > dac_err100_pct
    let dac_err100_pct = err
  end
  let k = k + 1
end
let dac_settle_ns = max(current_settle_ns, itune_settle_ns)
if found = 1
  echo "current_settle_ns = $&current_settle_ns"
  echo "itune_settle_ns = $&itune_settle_ns"
  echo "dac_settle_ns = $&dac_settle_ns"
  echo "dac_err100_pct = $&dac_err100_pct"
end
.endc
.end
