.subckt hopin_analog in_p in_n tone_p tone_n out_p out_n enable c0 c1 c2 c3 c4 c5 c6 c7 half tone_sel swap
+ lim_en q0 q1 pd vdd vss

* control receivers
xienableb enable vss vss vdd vdd enable_b sky130_fd_sc_hd__inv_1
xienablet enable_b vss vss vdd vdd enable_t sky130_fd_sc_hd__inv_1
xic0b c0 vss vss vdd vdd c0_b sky130_fd_sc_hd__inv_1
xic0t c0_b vss vss vdd vdd c0_t sky130_fd_sc_hd__inv_1
xic1b c1 vss vss vdd vdd c1_b sky130_fd_sc_hd__inv_1
xic1t c1_b vss vss vdd vdd c1_t sky130_fd_sc_hd__inv_1
xic2b c2 vss vss vdd vdd c2_b sky130_fd_sc_hd__inv_1
xic2t c2_b vss vss vdd vdd c2_t sky130_fd_sc_hd__inv_1
xic3b c3 vss vss vdd vdd c3_b sky130_fd_sc_hd__inv_1
xic3t c3_b vss vss vdd vdd c3_t sky130_fd_sc_hd__inv_1
xic4b c4 vss vss vdd vdd c4_b sky130_fd_sc_hd__inv_1
xic4t c4_b vss vss vdd vdd c4_t sky130_fd_sc_hd__inv_1
xic5b c5 vss vss vdd vdd c5_b sky130_fd_sc_hd__inv_1
xic5t c5_b vss vss vdd vdd c5_t sky130_fd_sc_hd__inv_1
xic6b c6 vss vss vdd vdd c6_b sky130_fd_sc_hd__inv_1
xic6t c6_b vss vss vdd vdd c6_t sky130_fd_sc_hd__inv_1
xic7b c7 vss vss vdd vdd c7_b sky130_fd_sc_hd__inv_1
xic7t c7_b vss vss vdd vdd c7_t sky130_fd_sc_hd__inv_1
xihalfb half vss vss vdd vdd half_b sky130_fd_sc_hd__inv_1
xihalft half_b vss vss vdd vdd half_t sky130_fd_sc_hd__inv_1
xitone_selb tone_sel vss vss vdd vdd tone_sel_b sky130_fd_sc_hd__inv_1
xitone_selt tone_sel_b vss vss vdd vdd tone_sel_t sky130_fd_sc_hd__inv_1
xiswapb swap vss vss vdd vdd swap_b sky130_fd_sc_hd__inv_1
xiswapt swap_b vss vss vdd vdd swap_t sky130_fd_sc_hd__inv_1
xilim_enb lim_en vss vss vdd vdd lim_en_b sky130_fd_sc_hd__inv_1
xilim_ent lim_en_b vss vss vdd vdd lim_en_t sky130_fd_sc_hd__inv_1

* q decoding: 8, 4, 2, 1 units of gm1 and gm2 for q = 00, 01, 10, 11
xqe1 q0 q1 vss vss vdd vdd qe1 sky130_fd_sc_hd__nand2_1
xqe1b qe1 vss vss vdd vdd qe1_b sky130_fd_sc_hd__inv_1
xqe2 q1 vss vss vdd vdd qe2 sky130_fd_sc_hd__inv_1
xqe2b qe2 vss vss vdd vdd qe2_b sky130_fd_sc_hd__inv_1
xqe4 q0 q1 vss vss vdd vdd qe4 sky130_fd_sc_hd__nor2_1
xqe4b qe4 vss vss vdd vdd qe4_b sky130_fd_sc_hd__inv_1

* band decoding: each capacitor group is connected in the bands below its number
xbc1 c6_t c7_t vss vss vdd vdd bc1 sky130_fd_sc_hd__nor2_1
xbc3 c6_t c7_t vss vss vdd vdd bc3 sky130_fd_sc_hd__nand2_1

* bias and tuning
xbias enable_t enable_b vcm ib_dac ib_core ib_cmfb ib_buf ib_tap ib_lima ib_limb vdd vss bias
xdac ib_dac c0_t c0_b c1_t c1_b c2_t c2_b c3_t c3_b c4_t c4_b c5_t c5_b half_t half_b itune vdd vss dac

* signal path
xmux in_p in_n tone_p tone_n vip vin vcm tone_sel_t tone_sel_b vdd vss mux
xbiquad vip vin sump sumn bpp bpn itune ib_core ib_cmfb vcm qe1 qe1_b qe2 qe2_b qe4 qe4_b bc1 c7_b bc3 vdd vss
+ biquad
xbuffer sump sumn out_p out_n ib_buf vdd vss buffer

* phase detection
xtap vip vin bpp bpn tvip tvin tbpp tbpn ib_tap vdd vss tap
xswap tvip tvin tbpp tbpn lap lan lbp lbn swap_t swap_b vdd vss swap
xlima lap lan lima lim_en_t lim_en_b ib_lima vdd vss limiter
xlimb lbp lbn limb lim_en_t lim_en_b ib_limb vdd vss limiter
xpd lima limb pd vdd vss pd

* wire
cw_vip vip vss 10f
cw_vin vin vss 10f
cw_bpp bpp vss 8f
cw_bpn bpn vss 8f
cw_sump sump vss 8f
cw_sumn sumn vss 8f
cw_itune itune vss 15f
cw_vcm vcm vss 20f
cw_tvip tvip vss 5f
cw_tvin tvin vss 5f
cw_tbpp tbpp vss 5f
cw_tbpn tbpn vss 5f
cw_lima lima vss 5f
cw_limb limb vss 5f
.ends hopin_analog
