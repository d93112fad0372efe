dac steps into the biquad

.include $ROOT/cells/biquad.spice

vss vss 0 0
venb enb 0 0
.subckt hold pin vdd
xd pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends hold

* dac stepping into the biquad's itune diode
* 0 to 1 at 1 us and back at 1.5 us, the half step at 2 us and 2.5 us, 127 to 128 at 3.5 us and back at 4 us
vsup vdd 0 {vdd}
ven en vdd 0
vs0 s0 0 pwl(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 3u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd})
vs1 s1 0 pwl(0 0 3u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd})
vs7 s7 0 pwl(0 0 3.5u 0 3.5001u {vdd} 4u {vdd} 4.0001u 0)
vsh sh 0 pwl(0 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0)
bs0b s0b 0 v = {vdd} - v(s0)
bs1b s1b 0 v = {vdd} - v(s1)
bs7b s7b 0 v = {vdd} - v(s7)
bshb shb 0 v = {vdd} - v(sh)
xbias en enb vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
xhb ib_buf vdd hold
xht ib_tap vdd hold
xha ib_lima vdd hold
xhl ib_limb vdd hold
xdacs ib_dac s0 s0b s1 s1b s1 s1b s1 s1b s1 s1b s1 s1b s1 s1b s7 s7b sh shb its vdd vss dac
vmstep itq its 0
xbq vcm vcm sump sumn bpp bpn itq ib_core ib_cmfb vcm vdd 0 vdd 0 0 vdd vdd vss biquad

.control
set num_threads=1
* single steps into the biquad: last time outside 0.1 % of the step, and the error left at 100 ns
* Tight tolerances: 0.1 % of a one-code step is about 1e-5 of It, below the default resolution.
option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
save i(vmstep)
tran 1n 4.5u 0 2n
let it = i(vmstep)
compose edges values 1u 1.5u 2u 2.5u 3.5u 4u
let dac_settle_ns = 0
let dac_err100_pct = 0
let k = 0
while k < 6
  let ts = edges[k]
  let te = ts + 0.49u
  let tb1 = ts - 0.05u
  let tb2 = ts - 0.001u
  let ta1 = te - 0.04u
  let t100 = ts + 100n
  meas tran before avg it from=$&tb1 to=$&tb2
  meas tran after avg it from=$&ta1 to=$&te
  meas tran at100 find it at=$&t100
  let change = abs(after - before)
  let out = (abs(it - after) gt 0.001*change) and (time gt ts) and (time lt te)
  let settle = (vecmax(time*out) - ts)*1e9
  let err = 100*abs(at100 - after)/change
  echo "settle_ns_edge$&k = $&settle"
  if settle > dac_settle_ns
    let dac_settle_ns = settle
  end
  if err > dac_err100_pct
    let dac_err100_pct = err
  end
  let k = k + 1
end
echo "dac_settle_ns = $&dac_settle_ns"
echo "dac_err100_pct = $&dac_err100_pct"
.endc
.end
