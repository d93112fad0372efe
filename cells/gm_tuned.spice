.subckt gm_tuned inp inn outp outn ptail pcas ncas nload ncm en enb vdd vss units=1 deg=1

* split tails
xtailp sp tailgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult={3*units} m={3*units} ; three quarters of itune a side
xtailn sn tailgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult={3*units} m={3*units} ; matches tailp

* input pair and degeneration
* Bodies go to vdd, not to the sources: the body effect lifts the sources and gives the pmos cascode its room at ff_hot.
xinp dp inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult={units} m={units} ; vdsat about 0.24 v at mid code
xinn dn inn sn vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult={units} m={units} ; matches inp
xdeg sp sn vss sky130_fd_pr__res_high_po w={0.35*units} l={8.5*deg} ; 9.6 kohm at deg = 1: degeneration about 1.5 at mid code

* pmos cascodes
xcasp outn pcas dp dp sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult={units} m={units} ; shortest lvt: cascode pole near 450 mhz at mid code
xcasn outp pcas dn dn sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult={units} m={units} ; matches casp

* nmos loads
xncasp outn ncasgate np vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult={units} m={units} ; cascode
xncasn outp ncasgate nn vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult={units} m={units} ; matches ncasp
xloadp np loadgate vss vss sky130_fd_pr__nfet_01v8 w=27 l=2 ad=7.83 as=7.83 pd=54.58 ps=54.58 mult={units} m={units} ; three quarters of the tail current
xloadn nn loadgate vss vss sky130_fd_pr__nfet_01v8 w=27 l=2 ad=7.83 as=7.83 pd=54.58 ps=54.58 mult={units} m={units} ; matches loadp
xtrimp np cmgate vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 mult={units} m={units} ; cm share, one quarter
xtrimn nn cmgate vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.5 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 mult={units} m={units} ; matches trimp

* group enable
xtailon tailgate enb ptail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate line only
xtailonn tailgate en ptail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate line only
xtailoff tailgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the tails off
xloadon loadgate en nload vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate line only
xloadoff loadgate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the loads off
xcmon cmgate en ncm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate line only
xcmoff cmgate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the cm share off
xncason ncasgate en ncas vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gate line only
xncasoff ncasgate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the nmos cascodes off

* parked nmos side
* Off, np and nn used to float on pA of leakage behind a cascode left at the
* edge of conduction, which made .ac and the transient disagree on bp by
* 10 mrad at 20 MHz (0.5% of w0, read by the calibration as a bias). The
* cascodes are now cut at their gates and np, nn held at vss. The pmos side
* is left alone: its cascode body is dp, so parking dp low forward-biases
* the output junction.
xnpoff np enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum: no current on
xnnoff nn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; as npoff

.ends gm_tuned
