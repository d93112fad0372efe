common-mode settling after a supply kick, top of band 3

.include $ROOT/cells/biquad.spice
.include $ROOT/cells/hopin_analog.spice

* 50 mV for 10 ns on the supply at 1 us
vdd vdd 0 dc {vdd} pulse({vdd} {vdd+0.05} 1u 1n 1n 10n 1)
vss vss 0 0
ven enable 0 {vdd}
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}
vc6 c6 0 {vdd}
vc7 c7 0 {vdd}
vhalf half 0 {vdd}
vtone tone_sel 0 0
vswap swap 0 0
vlim lim_en 0 0
vq0 q0 0 {vdd}
vq1 q1 0 0
rinp in_p 0 50
rinn in_n 0 50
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
option klu
save xdut.bpp xdut.bpn xdut.xbiquad.lpp xdut.xbiquad.lpn xdut.sump xdut.sumn
tran 1n 4u 0 1n

* peak-to-peak common mode just after the kick and 2.5 us later
let cmbp = (v(xdut.bpp) + v(xdut.bpn))/2
let cmlp = (v(xdut.xbiquad.lpp) + v(xdut.xbiquad.lpn))/2
let cmsum = (v(xdut.sump) + v(xdut.sumn))/2
meas tran bp_kick pp cmbp from=1u to=1.5u
meas tran bp_late pp cmbp from=3.5u to=4u
meas tran lp_late pp cmlp from=3.5u to=4u
meas tran sum_late pp cmsum from=3.5u to=4u
let kick_mv = 1000*bp_kick
let late_mv = 1000*max(max(bp_late, lp_late), sum_late)
echo "cm_kick_mv = $&kick_mv"
echo "cm_late_mv = $&late_mv"
.endc
.end
