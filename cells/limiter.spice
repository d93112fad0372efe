.subckt limiter inp inn out en enb ib vdd vss

* bias mirror and power-down
* Off, the diode loses its source so the ib pin draws nothing, the pmos gate
* line is parted from the pin and pulled to vdd, and the nmos line goes to vss.
xen dsrc enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide: a few mV in series with the diode
xdiode ib ib dsrc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 units: 10 uA from the ib pin
xpass pbias enb ib vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate line only, no dc current
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the pmos gate line up when off
xpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 units: 10 uA into the nmos diode
xnd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nmos unit 2/1, 5 uA each
xnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the nmos gate line down when off

* input bias
* A replica of one load sets the input level equal to each stage's output
* level, so every pair sits at the same point and the stages couple directly.
xrref vdd ref vss sky130_fd_pr__res_high_po w=1 l=124
* 40 kOhm, as a load
xnref ref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 units: 10 uA, a half tail
xrbp inp ref vss sky130_fd_pr__res_high_po w=0.35 l=491
* 480 kOhm: 0.3 MHz corner with the 1 pF tap coupling
xrbn inn ref vss sky130_fd_pr__res_high_po w=0.35 l=491
* 480 kOhm, as the other side

* first stage
xt1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 units: 80 uA, for a low noise density
xm1p a1n inp s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* short: little load on the tap, and its offset stops at the coupling
xm1n a1p inn s1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* matched to xm1p
xr1p vdd a1p vss sky130_fd_pr__res_high_po w=1 l=31
* 10 kOhm: 0.4 V drop at 40 uA, gain near 7.5
xr1n vdd a1n vss sky130_fd_pr__res_high_po w=1 l=31
* matched to xr1p
xcband1 a1p a1n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.2 pF: with the coupling load, the upper edge of the noise band near 30 MHz

* coupling to the second stage
* The coupling blocks the first stage's offset and the noise below a few MHz,
* where the input bias resistors' kT/C lies. Slow noise shifts every decision
* of a search alike, so neither the vote nor the swap removes it.
xccp a1p b1p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 0.5 pF
xccn a1n b1n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* matched to xccp
xrcp b1p ref vss sky130_fd_pr__res_high_po w=0.35 l=37
* 36 kOhm to the load replica: corner near 8 MHz, below the lowest tone
xrcn b1n ref vss sky130_fd_pr__res_high_po w=0.35 l=37
* matched to xrcp

* second stage
xt2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 units: 20 uA
xm2p a2n b1p s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8 um2: sets the limiter's offset, divided by the first gain
xm2n a2p b1n s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to xm2p
xr2p vdd a2p vss sky130_fd_pr__res_high_po w=1 l=124
* 40 kOhm: 0.4 V drop at 10 uA
xr2n vdd a2n vss sky130_fd_pr__res_high_po w=1 l=124
* matched to xr2p
xcband2 a2p a2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 0.05 pF: trims the band above the tones

* third stage
xt3 s3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 units: 20 uA
xm3p a3n a2p s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um wide at 0.5: its offset is divided by two gains
xm3n a3p a2n s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xm3p
xr3p vdd a3p vss sky130_fd_pr__res_high_po w=1 l=124
* 40 kOhm, as the second stage
xr3n vdd a3n vss sky130_fd_pr__res_high_po w=1 l=124
* matched to xr3p

* differential to single-ended
xt4 s4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 units: 10 uA
xm4p y a3p s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as the third stage
xm4n x a3n s4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xm4p
xmx x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt mirror: the pair drains keep their headroom at 1.62 V
xmy y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xmx

* output stage
xm5 z y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice xmx: 10 uA at the balanced y level, no systematic offset
xt5 z nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 units: 10 uA load
xclear z enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds out low when off
xinv1 z vss vss vdd vdd zb sky130_fd_sc_hd__inv_1
xinv2 zb vss vss vdd vdd out sky130_fd_sc_hd__inv_1

* wire
cw_ref ref vss 2f
cw_s1 s1 vss 2f
cw_a1p a1p vss 3f
cw_a1n a1n vss 3f
cw_b1p b1p vss 3f
cw_b1n b1n vss 3f
cw_a2p a2p vss 3f
cw_a2n a2n vss 3f
cw_a3p a3p vss 3f
cw_a3n a3n vss 3f
cw_x x vss 2f
cw_y y vss 2f
cw_z z vss 2f
cw_zb zb vss 2f
cw_pbias pbias vss 5f
cw_nbias nbias vss 5f

.ends limiter
