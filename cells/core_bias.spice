.subckt core_bias itune ib_core ib_cmfb vcm pcas ncas nload spcas sncas snload vdd vss

* tuning current
xitune itune itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4 ; four tail widths: 5 ua each at mid code

* load replica
xreptail rt itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6 ; two tuned sides: charges the load gate line within start-up
xrepin ri vcm rt vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=2 m=2 ; copies the input device
xrepcas nload pcas ri ri sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=2 m=2 ; copies the pmos cascode
xrepncas nload ncas rn vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult=2 m=2 ; copies the nmos cascode
xrepload rn nload vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58 mult=2 m=2 ; whole load of one side

* pmos cascode bias
* The cascode bias sinks draw from itune and from the fixed mirror, never from a replica output:
* a replica whose cascode gate waits on its own output has a zero-current state.
xpctail pc itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=3 m=3 ; one tuned side
xpcref vss vcm pc vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; source sits where the input sources sit
xpcdiode pcas pcas pc pc sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; sets input vds near vdsat plus 90 mv
xpcntail ntune itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; a quarter of itune
xpcndiode ntune ntune vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; density of the replica load
xpcsink pcas ntune vss vss sky130_fd_pr__nfet_01v8 w=6.9 l=2 ad=2.0 as=2.0 pd=14.38 ps=14.38 ; a sixth of itune
xpcfix pcas nfix vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fixed share lowers pcas at low codes

* nmos cascode bias
xnctail ncas itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=3 m=3 ; one tuned side
xncfix ncas ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; fixed 5 ua lifts ncas at low codes
xncdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a sixth of the cascode density

* fixed bias
xcore ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 ; l = 1 in every ib_core mirror: the summer tails follow ib_core within 12% over the corners, against 28% at l = 0.5
xcmfbdiode ib_cmfb ib_cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 ; same density as the tuning diode at mid code
xfixtail nfix ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5 ua
xfixdiode nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirrors 5 ua into the pcas fixed share

* summer bias
xsreptail srt ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=6 m=6 ; three summer sides: charges the summer load gates within start-up
xsrepin sri vcm srt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 ; copies the summer input
xsrepcas snload spcas sri sri sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3 ; copies the summer cascode
xsrepncas snload sncas srn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=3 m=3 ; copies the summer nmos cascode
xsrepload srn snload vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=3 m=3 ; whole load of one side
xspctail spc ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 ; one summer side
xspcref vss vcm spc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; source sits where the input sources sit
xspcdiode spcas spcas spc spc sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; holds the summer input pair 0 to 30 mv above vdsat: more margin moves gms against gmf, and net alpha with it
xspcsink spcas nfix vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=1 ad=0.226 as=0.226 pd=2.14 ps=2.14 ; 2.4 ua from the fixed mirror
xsnctail sncas ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2 ; one summer side
xsncdiode sncas sncas vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; sets the load vds near vdsat plus 60 mv
.ends core_bias
