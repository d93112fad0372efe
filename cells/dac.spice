.subckt dac ib c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b h hb itune vdd vss

* reference from the bias pin
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4 ; lvt diode: pin about 0.55 v below vdd at tt
xpr ref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15.6 l=2 ad=4.524 as=4.524 pd=31.78 ps=31.78 mult=4 m=4 ; 0.975 of the pin: 0.53 ua a unit at tt
xref ref ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=19 m=19 ; 19 units at the units' own density

* base, always on
xsbase sbase ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=25 m=25 ; b = 25 units
xwbase itune vdd sbase vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=25 m=25 ; same drop as a steering switch

* half step
xsha sh ref shm vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; two units in series: 0.475 of a unit
xshb shm ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as sha
xwhon itune h sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; steer
xwhoff vdd hb sh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump

* bit 0
xsb0 sb0 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit: 4 um2 gives 1.7% at 0.53 ua
xwb0on itune c0 sb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch a unit
xwb0off vdd c0b sb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; dump, as the steer switch

* bit 1
xsb1 sb1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2 ; 2 units
xwb1on itune c1 sb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; one switch a unit
xwb1off vdd c1b sb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; dump, as the steer switch

* bit 2
xsb2 sb2 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4 ; 4 units
xwb2on itune c2 sb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; one switch a unit
xwb2off vdd c2b sb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; dump, as the steer switch

* bit 3
xsb3 sb3 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8 ; 8 units
xwb3on itune c3 sb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 ; one switch a unit
xwb3off vdd c3b sb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 ; dump, as the steer switch

* bit 4
xsb4 sb4 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16 ; 16 units
xwb4on itune c4 sb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 ; one switch a unit
xwb4off vdd c4b sb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 ; dump, as the steer switch

* bit 5
xsb5 sb5 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32 ; 32 units
xwb5on itune c5 sb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 ; one switch a unit
xwb5off vdd c5b sb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 ; dump, as the steer switch

* wire
cw_ref ref vss 10f
cw_sbase sbase vss 2f
cw_sh sh vss 2f
cw_shm shm vss 1f
cw_sb0 sb0 vss 2f
cw_sb1 sb1 vss 2f
cw_sb2 sb2 vss 2f
cw_sb3 sb3 vss 3f
cw_sb4 sb4 vss 4f
cw_sb5 sb5 vss 6f
.ends dac
