.subckt buffer inp inn outp outn ib vdd vss

* bias
xd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: pin stays near 1 v at ss_cold

* current sources
xsp outp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=36 mult=36 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 36x: 360 ua at tt, 100 ua of it to the load
xsn outn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=36 mult=36 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as xsp

* followers, wells tied to the outputs
xfp vss inp outp outp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=20 mult=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 3.7 ms at 260 ua for about 80 ff at the input
xfn vss inn outn outn sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=20 mult=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as xfp

cw_ib ib vss 5f $ wire
.ends buffer
