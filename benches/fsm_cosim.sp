calibration fsm in d_cosim, pd stuck at 0 and then a pd from a banded tuning law

.param tclk = 25n
.param fdirect = {1.2 * (1 + 0.38 * 59.75 / 64)}
.param fswapped = {1.2 * (1 + 0.38 * 55.75 / 64)}

vdd vdd 0 {vdd}

* clock and controls through kit inverters
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_src clk_pin 50
xclk1 clk_pin 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_1
xclk2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_1

venable enable_src 0 pwl(0 0 100n 0 102n {vdd})
renable enable_src enable 50
cenable enable 0 20f

* one request after the hold-off for each case
vstart start_src 0 pwl(0 0 7.01u 0 7.012u {vdd} 7.31u {vdd} 7.312u 0 16.01u 0 16.012u {vdd} 16.31u {vdd} 16.312u 0)
rstart start_src start 50
cstart start 0 20f

* pd stand-in
* Stuck at 0 until 15 us, which is no tone: band 0, code 63 with the half
* step. Then w0 = 1.2^band (1 + 0.38 (n + half/2) / 64) against a tone seen
* at code 59.75 of band 1 in the direct state and at 55.75 when swapped, with
* the swapped sense inverted. At DAC code 20 the direct state chooses band 2
* and the swapped one band 1, so the kept code should be band 1 with A = 59
* and B = 55, code 121 with the half step. Averaging across the bands would
* not give it.
bcode code 0 v = (v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / {vdd}
bband band 0 v = (v(c7)*2 + v(c6)) / {vdd}
bdac dac 0 v = (v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0) + v(half)*0.5) / {vdd}
bfreq freq 0 v = pow(1.2, v(band)) * (1 + 0.38 * v(dac) / 64)
bpd pd_src 0 v = time < 15u ? 0 :
+ (v(swap) > {vdd}/2 ? (v(freq) < {fswapped} ? 0 : {vdd}) :
+ (v(freq) < {fdirect} ? {vdd} : 0))
rpd pd_src pd 1k
cpd pd 0 20f

* fsm
abridge_in [clk enable start pd] [d_clk d_enable d_start d_pd] to_digital
.model to_digital adc_bridge(in_low = 0.6 in_high = 1.2 rise_delay = 10p fall_delay = 10p)

afsm [d_clk d_enable d_start d_pd]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_tone d_swap d_lim d_done] fsm
.model fsm d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/hopin_fsm.vvp"]

abridge_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_half d_tone d_swap d_lim d_done]
+ [c7 c6 c5 c4 c3 c2 c1 c0 half tone swap lim done] to_analog
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2}
+ input_load = 1f t_rise = 100p t_fall = 100p)

* output loads
xl7 c7 0 0 vdd vdd c7b sky130_fd_sc_hd__inv_1
xl6 c6 0 0 vdd vdd c6b sky130_fd_sc_hd__inv_1
xl5 c5 0 0 vdd vdd c5b sky130_fd_sc_hd__inv_1
xl4 c4 0 0 vdd vdd c4b sky130_fd_sc_hd__inv_1
xl3 c3 0 0 vdd vdd c3b sky130_fd_sc_hd__inv_1
xl2 c2 0 0 vdd vdd c2b sky130_fd_sc_hd__inv_1
xl1 c1 0 0 vdd vdd c1b sky130_fd_sc_hd__inv_1
xl0 c0 0 0 vdd vdd c0b sky130_fd_sc_hd__inv_1
xlh half 0 0 vdd vdd halfb sky130_fd_sc_hd__inv_1
xlt tone 0 0 vdd vdd toneb sky130_fd_sc_hd__inv_1
xls swap 0 0 vdd vdd swapb sky130_fd_sc_hd__inv_1
xll lim 0 0 vdd vdd limb sky130_fd_sc_hd__inv_1
xld done 0 0 vdd vdd doneb sky130_fd_sc_hd__inv_1

* levels for the measures
blevels_half half_level 0 v = v(half) / {vdd}
blevels_start start_level 0 v = v(start) / {vdd}
blevels_done done_level 0 v = v(done) / {vdd}

.control
set num_threads=1
save start_level done_level code half_level
let t_start1 = -1
let t_done1 = -1
let t_start2 = -1
let t_done2 = -1
tran 0.5n 24u 0 0.5n

* stuck case
meas tran t_start1 when v(start_level)=0.5 rise=1
meas tran t_done1 when v(done_level)=0.5 rise=1
meas tran code1 find v(code) at=15u
meas tran half1 find v(half_level) at=15u
* flip case
meas tran t_start2 when v(start_level)=0.5 rise=2
meas tran t_done2 when v(done_level)=0.5 rise=2
meas tran code2 find v(code) at=23.9u
meas tran half2 find v(half_level) at=23.9u

let tclk = 25n
if t_done1 > t_start1
  let cycles1 = ceil((t_done1 - t_start1) / tclk)
  echo "cal_cycles = $&cycles1"
else
  echo "cal_cycles = missing"
end
if t_done2 > t_start2
  let cycles2 = ceil((t_done2 - t_start2) / tclk)
  echo "cal_cycles = $&cycles2"
else
  echo "cal_cycles = missing"
end
let stuck_code = floor(code1 + 0.5)
let stuck_half = floor(half1 + 0.5)
let flip_code = floor(code2 + 0.5)
let flip_half = floor(half2 + 0.5)
echo "code_stuck = $&stuck_code"
echo "half_stuck = $&stuck_half"
echo "code_flip = $&flip_code"
echo "half_flip = $&flip_half"
.endc

.end
