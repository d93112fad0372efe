.subckt gm_sum inp inn outp outn ptail pcas ncas nload ncm vdd vss units=1 deg=1

* split tails
xtailp sp ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult={2*units} m={2*units} ; 10 ua a side
xtailn sn ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult={2*units} m={2*units} ; matches tailp

* input pair and degeneration
* Bodies go to vdd for the same reason as in gm_tuned: room for the cascode at ff_hot.
xinp dp inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={units} m={units} ; short, keeps the sum node light
xinn dn inn sn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={units} m={units} ; matches inp
xdeg sp sn vss sky130_fd_pr__res_high_po w={0.35*units} l={23*deg} ; 22 kohm at deg = 1: degeneration about 2

* pmos cascodes
xcasp outn pcas dp dp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult={units} m={units} ; twice the pair width
xcasn outp pcas dn dn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult={units} m={units} ; matches casp

* nmos loads
xncasp outn ncas np vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={units} m={units} ; density of the tuned cascode at mid code
xncasn outp ncas nn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult={units} m={units} ; matches ncasp
xloadp np nload vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult={units} m={units} ; three quarters of the tail current; long and narrow for low noise
xloadn nn nload vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58 mult={units} m={units} ; matches loadp
xtrimp np ncm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult={units} m={units} ; cm share, one quarter
xtrimn nn ncm vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult={units} m={units} ; matches trimp

.ends gm_sum
