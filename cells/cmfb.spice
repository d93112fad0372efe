.subckt cmfb inp inn ref ctrl ptail ncas vdd vss units=1 wsense=12

* sense tails
xtaila sa ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult={2*units} m={2*units} ; one unit tail each
xtailb sb ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult={2*units} m={2*units} ; matches taila

* gate-only sensing
xsensep other inp sa sa sky130_fd_pr__pfet_01v8_lvt w={wsense} l=0.5 ad={0.29*wsense} as={0.29*wsense} pd={2*wsense+0.58} ps={2*wsense+0.58} mult={units} m={units} ; 12 um for bp and lp, whose net alpha counts their load; 3 um for sum, which halves the gm of its loop
xrefa ctrl ref sa sa sky130_fd_pr__pfet_01v8_lvt w={wsense} l=0.5 ad={0.29*wsense} as={0.29*wsense} pd={2*wsense+0.58} ps={2*wsense+0.58} mult={units} m={units} ; matches sensep
xsensen other inn sb sb sky130_fd_pr__pfet_01v8_lvt w={wsense} l=0.5 ad={0.29*wsense} as={0.29*wsense} pd={2*wsense+0.58} ps={2*wsense+0.58} mult={units} m={units} ; matches sensep
xrefb ctrl ref sb sb sky130_fd_pr__pfet_01v8_lvt w={wsense} l=0.5 ad={0.29*wsense} as={0.29*wsense} pd={2*wsense+0.58} ps={2*wsense+0.58} mult={units} m={units} ; matches sensep

* diode loads
xdcas ctrl ncas cd vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 mult={units} m={units} ; copies the load cascode so the diode sits at the trim vds
xdiode cd ctrl vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 mult={units} m={units} ; density of the load trim devices
xdump other other vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38 mult={units} m={units} ; matches diode

.ends cmfb
