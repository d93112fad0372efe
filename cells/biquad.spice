.subckt biquad vip vin sump sumn bpp bpn itune ib_core ib_cmfb vcm qe1 qe1b qe2 qe2b qe4 qe4b vdd vss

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
xgm4 lpn lpp bpp bpn itune pcas ncas nload cmbp vdd vss vdd vss gm_tuned units=5 deg=2

* lowpass integrator
xgm3 bpp bpn lpp lpn itune pcas ncas nload cmlp vdd vss vdd vss gm_tuned units=5 deg=2 ; as gm4

* summer
xgmf vip vin sump sumn ib_core spcas sncas snload cmsum vdd vss gm_sum units=13
xgms bpn bpp sump sumn ib_core spcas sncas snload cmsum vdd vss gm_sum units=13

* sum load
* A poly resistor loads the sum node in place of a gm_sum cell: it is quieter, and the gain
* gmf times R holds over corners because the bias current is constant-gm on the same poly.
xload sump sumn vss sky130_fd_pr__res_high_po w=2 l=28 ; about 4 kohm: gmf times r near 1.1

* common-mode feedback
xcmfbbp bpp bpn vcm cmbp itune ncas vdd vss cmfb units=2
xcmfblp lpp lpn vcm cmlp itune ncas vdd vss cmfb units=1
xcmfbsum sump sumn vcm cmsum ib_cmfb sncas vdd vss cmfb units=3

* integrating capacitors, floating halves with plates swapped
xleadbpa bpp bpa vss sky130_fd_pr__res_high_po w=5 l=2 ; lead against the cascode pole
xcapbpa bpa bpn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pf
xleadbpb bpn bpb vss sky130_fd_pr__res_high_po w=5 l=2 ; matches leadbpa
xcapbpb bpb bpp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pf
xleadlpa lpp lpa vss sky130_fd_pr__res_high_po w=5 l=2 ; matches leadbpa
xcaplpa lpa lpn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pf
xleadlpb lpn lpb vss sky130_fd_pr__res_high_po w=5 l=2 ; matches leadbpa
xcaplpb lpb lpp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 ; 0.1 pf

* grounded share of the 2 pf a side
* Most of the capacitance is grounded on purpose: the common-mode loops of bp and lp are coupled
* through the tails of gm3 and gm4, and only grounded capacitance slows that coupling.
xcapbpp bpp vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 ; 1.6 pf
xcapbpn bpn vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 ; 1.6 pf
xcaplpp lpp vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 ; 1.6 pf
xcaplpn lpn vss sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 ; 1.6 pf

cw_bpp bpp vss 5f ; wire
cw_bpn bpn vss 5f ; wire
cw_lpp lpp vss 5f ; wire
cw_lpn lpn vss 5f ; wire
cw_sump sump vss 5f ; wire
cw_sumn sumn vss 5f ; wire
cw_vip vip vss 5f ; wire
cw_vin vin vss 5f ; wire
.ends biquad
