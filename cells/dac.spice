.subckt dac ib c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b h hb itune vdd vss

* The current rises by 2 cells a code in the first eighth of the code and by one cell more in each
* eighth after it, over a base of 137 cells, so a whole code moves w0 by a nearly constant fraction.
* Each group g3, g4 and g5 reaches itune through a second switch on its own bit.

* reference from the bias pin
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4 ; lvt diode: pin about 0.55 v below vdd at tt
xpr ref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.6 l=2 ad=4.524 as=4.524 pd=31.78 ps=31.78 mult=4 m=4 ; 0.975 of the pin
xref ref ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=105 m=105 ; about 0.1 ua a cell at tt

* cascode bias
* vcas has its own diode and capacitor, because a diode stack under ref passed the switching kick on vcas to the gate line of every cell.
xpc vcas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.6 l=2 ad=4.524 as=4.524 pd=31.78 ps=31.78 mult=8 m=8 ; twice xpr: 20 ua keeps vcas quick to recover from a step
xvk vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 0.35 v more overdrive than a cascode, so about 0.25 v on the cells and room for a switch at 1.62 v
xcv vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pf

* output
* After a step the bp and lp common-mode loops pull itune back through the tails, by 0.11% of the step
* at ff_hot near code 0. The capacitor slows the itune edge, which keeps the pull near 0.08%.
xcout itune vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; about 0.3 pf to vdd, which the tails are referred to

* base, always on
xcbase dbase ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=137 m=137 ; bottom of every band
xkbase sbase vcas dbase vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=137 m=137 ; cascodes keep the switching off the 20 pf gate line
xwbase itune vdd sbase vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=28 m=28 ; same drop as a steering switch

* first slope: 2 cells a code
xch dh ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half step: one cell of two
xkh sh vcas dh vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one cascode a cell
xwhon itune h sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xwhoff vdd hb sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc0 d0 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; 4 um2 a cell for matching
xk0 s0 vcas d0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; one cascode a cell
xw0on itune c0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells: 0.5 ua at tt
xw0off vdd c0b s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc1 d1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; 4 cells
xk1 s1 vcas d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; one cascode a cell
xw1on itune c1 s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw1off vdd c1b s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc2 d2 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 ; 8 cells
xk2 s2 vcas d2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 ; one cascode a cell
xw2on itune c2 s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; one switch for up to five cells
xw2off vdd c2b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; dump, as the steer switch

* eighths 1, 3, 5 and 7
xc3 d3 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 ; start of the eighth: 8 codes of 2
xk3 g3 vcas d3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 ; one cascode a cell
xc3h d3h ref m3h vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; two cells in series: 0.475 of a cell
xc3hb m3h ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as xc3h
xk3h s3h vcas d3h vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one cascode a cell
xw3hon g3 h s3h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw3hoff vdd hb s3h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc30 d30 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; slope increment: one cell a code
xk30 s30 vcas d30 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one cascode a cell
xw30on g3 c0 s30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw30off vdd c0b s30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc31 d31 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; 2 cells
xk31 s31 vcas d31 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; one cascode a cell
xw31on g3 c1 s31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw31off vdd c1b s31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc32 d32 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; 4 cells
xk32 s32 vcas d32 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; one cascode a cell
xw32on g3 c2 s32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw32off vdd c2b s32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xg3on itune c3 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=5 m=5 ; the group's 24 cells at most
xg3off vdd c3b g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=5 m=5 ; dump, as the steer switch

* eighths 2, 3, 6 and 7
xc4 d4 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=40 m=40 ; 32 and 8 for the slope of 3 in the eighth before
xk4 g4 vcas d4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=40 m=40 ; one cascode a cell
xc4h d4h ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one cell
xk4h s4h vcas d4h vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one cascode a cell
xw4hon g4 h s4h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw4hoff vdd hb s4h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc40 d40 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; slope increment: two cells a code
xk40 s40 vcas d40 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; one cascode a cell
xw40on g4 c0 s40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw40off vdd c0b s40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc41 d41 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; 4 cells
xk41 s41 vcas d41 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; one cascode a cell
xw41on g4 c1 s41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw41off vdd c1b s41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc42 d42 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 ; 8 cells
xk42 s42 vcas d42 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 ; one cascode a cell
xw42on g4 c2 s42 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; one switch for up to five cells
xw42off vdd c2b s42 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; dump, as the steer switch
xc43 d43 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 ; the c3 eighth's share
xk43 s43 vcas d43 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 ; one cascode a cell
xw43on g4 c3 s43 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; one switch for up to five cells
xw43off vdd c3b s43 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; dump, as the steer switch
xg4on itune c4 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=15 m=15 ; the group's 71 cells at most
xg4off vdd c4b g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=15 m=15 ; dump, as the steer switch

* eighths 4 to 7
xc5 d5 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=112 m=112 ; 64 and 48 for the slopes of eighths 1 to 3
xk5 g5 vcas d5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=112 m=112 ; one cascode a cell
xc5h d5h ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; 2 cells
xk5h s5h vcas d5h vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; one cascode a cell
xw5hon g5 h s5h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw5hoff vdd hb s5h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc50 d50 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; slope increment: four cells a code
xk50 s50 vcas d50 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; one cascode a cell
xw50on g5 c0 s50 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch for up to five cells
xw50off vdd c0b s50 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch
xc51 d51 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 ; 8 cells
xk51 s51 vcas d51 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 ; one cascode a cell
xw51on g5 c1 s51 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; one switch for up to five cells
xw51off vdd c1b s51 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; dump, as the steer switch
xc52 d52 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 ; 16 cells
xk52 s52 vcas d52 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 ; one cascode a cell
xw52on g5 c2 s52 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; one switch for up to five cells
xw52off vdd c2b s52 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; dump, as the steer switch
xc53 d53 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32 ; the c3 and c4 eighths' shares
xk53 s53 vcas d53 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32 ; one cascode a cell
xw53on g5 c3 s53 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7 ; one switch for up to five cells
xw53off vdd c3b s53 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7 ; dump, as the steer switch
xc54 d54 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64 ; 64 cells
xk54 s54 vcas d54 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64 ; one cascode a cell
xw54on g5 c4 s54 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; one switch for up to five cells
xw54off vdd c4b s54 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; dump, as the steer switch
xg5on itune c5 g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=48 m=48 ; the group's 238 cells at most
xg5off vdd c5b g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=48 m=48 ; dump, as the steer switch

* wire
cw_ref ref vss 40f
cw_vcas vcas vss 10f
cw_dbase dbase vss 1f
cw_sbase sbase vss 1f
cw_g3 g3 vss 4f
cw_g4 g4 vss 4f
cw_g5 g5 vss 4f
cw_m3h m3h vss 1f
cw_dh dh vss 1f
cw_sh sh vss 1f
cw_d0 d0 vss 1f
cw_s0 s0 vss 1f
cw_d1 d1 vss 1f
cw_s1 s1 vss 1f
cw_d2 d2 vss 1f
cw_s2 s2 vss 1f
cw_d3 d3 vss 1f
cw_d3h d3h vss 1f
cw_s3h s3h vss 1f
cw_d30 d30 vss 1f
cw_s30 s30 vss 1f
cw_d31 d31 vss 1f
cw_s31 s31 vss 1f
cw_d32 d32 vss 1f
cw_s32 s32 vss 1f
cw_d4 d4 vss 1f
cw_d4h d4h vss 1f
cw_s4h s4h vss 1f
cw_d40 d40 vss 1f
cw_s40 s40 vss 1f
cw_d41 d41 vss 1f
cw_s41 s41 vss 1f
cw_d42 d42 vss 1f
cw_s42 s42 vss 1f
cw_d43 d43 vss 1f
cw_s43 s43 vss 1f
cw_d5 d5 vss 1f
cw_d5h d5h vss 1f
cw_s5h s5h vss 1f
cw_d50 d50 vss 1f
cw_s50 s50 vss 1f
cw_d51 d51 vss 1f
cw_s51 s51 vss 1f
cw_d52 d52 vss 1f
cw_s52 s52 vss 1f
cw_d53 d53 vss 1f
cw_s53 s53 vss 1f
cw_d54 d54 vss 1f
cw_s54 s54 vss 1f
.ends dac
