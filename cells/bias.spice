.subckt bias en enb vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd vss

* beta multiplier
xp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt mirror, 128 um^2: its ratio error moves the current twofold
xp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as xp1
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.3 v overdrive at 10 ua, 64 um^2 for matching
xn2 pb nb rs vss sky130_fd_pr__nfet_01v8 w=8 l=8 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ k = 4
xrb rs vss vss sky130_fd_pr__res_high_po w=1 l=36.46 $ sets 10 ua at tt

* start-up
xps kick enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 ua
xns kick nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua once running, overrides xps
xnk pb kick nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects pb to nb from zero current

* power-down
xnoffn nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length switch
xnoffk kick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the start-up quiet
xpoffp pb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: fully on at ss_cold

* threshold reference for the dac
xvn1 va vx vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vgs near vth: about 0.65 v at 10 ua
xvn2 vb va vx vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt follower keeps va 0.4 v below vdd at ss_cold
xvr vx vss vss sky130_fd_pr__res_high_po w=1 l=214 $ vgs over r: 10 ua at tt
xvp2 vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide diode leaves xvn2 room at ss_cold
xvp1 va vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1
xvps vkick enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 ua
xvns vkick vx vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: vx turns it hard on once running
xvnk vb vkick vx vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects vb to vx from zero current
xvoffp vb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: fully on at ss_cold
xvoffa va enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length switch
xvoffx vx enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length switch
xvoffk vkick enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the start-up quiet

* dac current: 2.25 of the threshold reference less 1.25 of the beta multiplier
* The difference falls about 2.2 times from -40 to 85 c and barely moves with the process at one temperature,
* so it offsets slow transistors at the cold end against fast ones at the hot end.
xvp3 dref vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 m=2 mult=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 2.25 of xvp1: 22.5 ua
xbsub dref nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.25 of xn1: 12.5 ua
xdref dref dref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the 10 ua difference

* common mode
xp3 vg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 ua into the reference
xn3 vg vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near its zero-tc point at this current
xrt vg vref vss sky130_fd_pr__res_high_po w=0.69 l=116 $ divider top
xrd vref vss vss sky130_fd_pr__res_high_po w=0.69 l=314 $ divider bottom, ratio 0.73
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf filter

* vcm driver
* The mux charges about 15 pF from vcm through its bias resistors; a two-stage follower holds vcm against that current.
xat at pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 10 ua tail
xa1 ad vcm at at sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt pair: inputs at 0.5 v
xa2 ao vref at at sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xa1
xa3 ad ad vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror pole far above the loop bandwidth
xa4 ao ad vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xa3
xa5 vcm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 m=2 mult=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 20 ua: more than the mux draws while it charges
xa6 vcm ao vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x xa4 at 4x its current: no systematic offset
xcc cz vcm sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pf miller: 10 mhz loop
xrz ao cz vss sky130_fd_pr__res_high_po w=1 l=12 $ about 1/gm of xa6, moves the zero out
xco vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf local decoupling

* outputs
xo1 ib_dac dref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xdref
xo2 ib_core nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xn1
xo3 ib_cmfb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xn1
xo4 ib_buf vx vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of xvn1, whose current spans 8.9 to 12.9 ua over the corners against 6.1 to 15.9 in the beta multiplier
xo5 ib_tap nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xn1
xo6 ib_lima nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xn1
xo7 ib_limb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with xn1

cw_nb nb vss 10f $ wire
cw_pb pb vss 10f $ wire
cw_rs rs vss 2f $ wire
cw_kick kick vss 2f $ wire
cw_vg vg vss 2f $ wire
cw_vref vref vss 2f $ wire
cw_at at vss 2f $ wire
cw_ad ad vss 2f $ wire
cw_ao ao vss 2f $ wire
cw_cz cz vss 2f $ wire
cw_va va vss 2f $ wire
cw_vb vb vss 5f $ wire
cw_vx vx vss 2f $ wire
cw_vkick vkick vss 2f $ wire
cw_dref dref vss 2f $ wire
.ends bias
