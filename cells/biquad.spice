.subckt biquad vip vin sump sumn bpp bpn itune ib_core ib_cmfb vcm qe1 qe1b qe2 qe2b qe4 qe4b bc1 bc2 bc3
+ vdd vss

* bias lines
xbias itune ib_core ib_cmfb vcm pcas ncas nload spcas sncas snload vdd vss core_bias

* bandpass integrator, gm1 and gm2 switched together for q
xgm1 vip vin bpp bpn itune pcas ncas nload cmbp vdd vss vdd vss gm_tuned units=1
xgm1a vip vin bpp bpn itune pcas ncas nload cmbp qe1 qe1b vdd vss gm_tuned units=1
xgm1b vip vin bpp bpn itune pcas ncas nload cmbp qe2 qe2b vdd vss gm_tuned units=2
xgm1c vip vin bpp bpn itune pcas ncas nload cmbp qe4 qe4b vdd vss gm_tuned units=4
xgm2 bpn bpp bpp bpn itune pcas ncas nload cmbp vdd vss vdd vss gm_tuned units=1
xgm2a bpn bpp bpp bpn itune pcas ncas nload cmbp qe1 qe1b vdd vss gm_tuned units=1
xgm2b bpn bpp bpp bpn itune pcas ncas nload cmbp qe2 qe2b vdd vss gm_tuned units=2
xgm2c bpn bpp bpp bpn itune pcas ncas nload cmbp qe4 qe4b vdd vss gm_tuned units=4
* gm3 and gm4 alone set w0, so their compression alone moves the notch under
* a large interferer. gm1, gm2, gmf and gms see equal swings at w0 and
* compress alike. Twice the degeneration halves the cubic term, and a fifth
* unit makes up most of the gm that it costs.
xgm4 lpn lpp bpp bpn itune4 pcas ncas nload cmbp vdd vss vdd vss gm_tuned units=5 deg=2

* lowpass integrator
xgm3 bpp bpn lpp lpn itune3 pcas ncas nload cmlp vdd vss vdd vss gm_tuned units=5 deg=2 ; as gm4

* lp common-mode damping
* Through the gm3 and gm4 tails the lp common-mode loop is regenerative at ss_cold. Capacitors from
* lpp and lpn to gm3's own tail line feed the lp common mode straight to gm3's tails, a local lead
* for that loop, and cancel for the differential signal. Tied to itune itself they do nothing,
* so a resistor sets gm3's line apart. They slow the settling of itune after a DAC step.
xtune3 itune itune3 vss sky130_fd_pr__res_high_po w=0.35 l=17.8 ; about 20 kohm: with 10 kohm the lead's corner sat near the common modes' ringing at ss with low passives, which went on
xdamplpp lpp itune3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 0.1 pf: 9 um damped more but cost 1 dB of live rejection at ss_cold and ff_hot
xdamplpn lpn itune3 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; matches damplpp

* bp common-mode damping
* The same lead for the bp loop through gm4's tails, which lifted it from 38 to 52 degrees at
* ss_cold at the top of band 3. With 0.1 pF the interferer cost 3 dB more rejection at ff_hot.
xtune4 itune itune4 vss sky130_fd_pr__res_high_po w=0.35 l=17.8 ; as tune3
xdampbpp bpp itune4 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; about 0.045 pf
xdampbpn bpn itune4 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; matches dampbpp

* summer
xgmf vip vin sump sumn ib_core spcas sncas snload cmsum vdd vss gm_sum units=13
xgms bpn bpp sump sumn ib_core spcas sncas snload cmsum vdd vss gm_sum units=14 deg=1.07 ; 4% above gmf, which takes back the grounded leads' share of net alpha: mostly a unit, because a shorter resistor alone moved the ratio with the corner

* sum load
* A poly resistor loads the sum node in place of a gm_sum cell: it is quieter, and the gain
* gmf times R holds over corners because the bias current is constant-gm on the same poly.
xload sump sumn vss sky130_fd_pr__res_high_po w=2 l=31 ; about 4.5 kohm: gmf times r near 1.15, which centres the passband of the drawn core over corners, crossings and tones

* common-mode feedback
xcmfbbp bpp bpn vcm cmbp itune ncas vdd vss cmfb units=2
xcmfblp lpp lpn vcm cmlp itune ncas vdd vss cmfb units=1
xcmfbsum sump sumn vcm cmsum ib_cmfb sncas vdd vss cmfb units=3 wsense=3

* integrating capacitors, floating halves with plates swapped
xleadbpa bpp bpa vss sky130_fd_pr__res_high_po w=5 l=2 ; lead against the cascode pole
xcapbpa bpa bpn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pf
xleadbpb bpn bpb vss sky130_fd_pr__res_high_po w=5 l=2 ; matches leadbpa
xcapbpb bpb bpp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pf
xleadlpa lpp lpa vss sky130_fd_pr__res_high_po w=5 l=2 ; matches leadbpa
xcaplpa lpa lpn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pf
xleadlpb lpn lpb vss sky130_fd_pr__res_high_po w=5 l=2 ; matches leadbpa
xcaplpb lpb lpp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pf

* grounded share
* Most of the capacitance is grounded on purpose: the common-mode loops of bp and lp are coupled
* through the tails of gm3 and gm4, and only grounded capacitance slows that coupling.
* The lead in series is a tail device in triode, gate on itune and source at vdd, so its
* resistance follows 1/gm of the tails: it grows where the tune current is low, at the bottom
* of a band and at ff_hot, as the cascodes' lag does.
xcapbpp bpp gbpp sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 ; 0.93 pf: with 0.2 pf of drawn wiring, the loads and the damping pair, band 3 near 2.1 pf a side
xcapbpn bpn gbpn sky130_fd_pr__cap_mim_m3_1 w=21.3 l=21.3 ; as capbpp
xcaplpp lpp glpp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1.0 pf: lp carries 0.07 pf of wiring and the damping pair
xcaplpn lpn glpn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; as caplpp
xleadgbpp gbpp itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=47 m=47 ; about 350 ohm at tt and 20 mhz: the tails' length and finger, so its threshold tracks theirs
xleadgbpn gbpn itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=47 m=47 ; as leadgbpp
xleadglpp glpp itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=47 m=47 ; as leadgbpp
xleadglpn glpn itune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=47 m=47 ; as leadgbpp
* The leads carry no dc current, and at a vds that is only the solver's residue ngspice's ac
* solution of a lead moved the tuning bench's phase crossing by up to 0.2% between neighbouring
* codes. A sink of a few nA, a long copy of the lead on the same gate line, holds each plate a
* few uV below vdd.
xleakgbpp vss itune gbpp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 1/400 of a tail device
xleakgbpn vss itune gbpn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as leakgbpp
xleakglpp vss itune glpp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as leakgbpp
xleakglpn vss itune glpn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as leakgbpp

* band capacitors
* The band sets C, so Q and the gm1:gm2 and gmf:gms ratios hold by unit count in every band, and
* the tail current moves only over the DAC's span. bcN is high in the bands below N. An open
* switch leaves its plate on the drain junction alone, about a tenth of the group.
xb1bpp bpp b1bpp sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 ; 0.45 pf: bands step by about 1.16
xb1bpn bpn b1bpn sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 ; as b1bpp
xb1lpp lpp b1lpp sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 ; as b1bpp
xb1lpn lpn b1lpn sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7 ; as b1bpp
xb2bpp bpp b2bpp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 ; 0.39 pf
xb2bpn bpn b2bpn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 ; as b2bpp
xb2lpp lpp b2lpp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 ; as b2bpp
xb2lpn lpn b2lpn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7 ; as b2bpp
xb3bpp bpp b3bpp sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 ; 0.34 pf
xb3bpn bpn b3bpn sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 ; as b3bpp
xb3lpp lpp b3lpp sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 ; as b3bpp
xb3lpn lpn b3lpn sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7 ; as b3bpp

* band switches
xs1bpp b1bpp bc1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; about 20 ohm at ss_cold: a small lead
xs1bpn b1bpn bc1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; as s1bpp
xs1lpp b1lpp bc1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; as s1bpp
xs1lpn b1lpn bc1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; as s1bpp
xs2bpp b2bpp bc2 vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; same lead as s1
xs2bpn b2bpn bc2 vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; as s2bpp
xs2lpp b2lpp bc2 vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; as s2bpp
xs2lpn b2lpn bc2 vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; as s2bpp
xs3bpp b3bpp bc3 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; same lead as s1
xs3bpn b3bpn bc3 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; as s3bpp
xs3lpp b3lpp bc3 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; as s3bpp
xs3lpn b3lpn bc3 vss vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; as s3bpp

.ends biquad
