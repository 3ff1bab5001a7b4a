* package channel ladders, 24 sections a line
.include channel.param

* skin effect of one section, fitted to rdc*(sqrt(1 + j f/fskin) - 1) within 1.5 % up to 50 fskin
.subckt skin_branches a b rdc=1 fskin=1e9
.param twopi = 6.283185307179586
r1 a m1 {0.4153*rdc} $ branch at 2 fskin
l1 a m1 {0.4153*rdc/(twopi*2*fskin)} $ branch at 2 fskin
r2 m1 m2 {1.6668*rdc} $ branch at 10 fskin
l2 m1 m2 {1.6668*rdc/(twopi*10*fskin)} $ branch at 10 fskin
r3 m2 m3 {2.9049*rdc} $ branch at 50 fskin
l3 m2 m3 {2.9049*rdc/(twopi*50*fskin)} $ branch at 50 fskin
r4 m3 b {16.8401*rdc} $ branch at 250 fskin
l4 m3 b {16.8401*rdc/(twopi*250*fskin)} $ branch at 250 fskin
.ends skin_branches

* capacitance to ground with its loss, three Debye branches fitted to the wideband Debye shape
* the weights hold for fdhigh/fdlow = 1e4 and put the branches a decade apart about its centre
.subckt dielectric a vss cg=1e-13
.param twopi = 6.283185307179586
.param span = {ln(ch_fdhigh/ch_fdlow)}
.param centre = {sqrt(ch_fdlow*ch_fdhigh)}
.param imag0 = {(atan(ch_fref/ch_fdhigh) - atan(ch_fref/ch_fdlow))/span}
.param real0 = {0.5*ln((ch_fdhigh**2 + ch_fref**2)/(ch_fdlow**2 + ch_fref**2))/span}
.param delta = {-ch_tand/imag0}
c0 a vss {cg*(1 + delta*(0.0978 - real0))} $ high-frequency part, cg at fref
r1 a m1 {1/(twopi*0.1*centre*cg*delta*0.2869)} $ relaxes at centre/10
c1 m1 vss {cg*delta*0.2869} $ relaxes at centre/10
r2 a m2 {1/(twopi*centre*cg*delta*0.2358)} $ relaxes at centre
c2 m2 vss {cg*delta*0.2358} $ relaxes at centre
r3 a m3 {1/(twopi*10*centre*cg*delta*0.2853)} $ relaxes at 10 centre
c3 m3 vss {cg*delta*0.2853} $ relaxes at 10 centre
.ends dielectric

* one section of the dq bundle, lines nb1 dq nb2
.subckt dq_section a1 a2 a3 b1 b2 b3 vss dl=1
.param fskin = {ch_rdc**2/(2*ch_rskin**2)}
l1 a1 s1 {ch_l*dl} $ external inductance
l2 a2 s2 {ch_l*dl} $ external inductance
l3 a3 s3 {ch_l*dl} $ external inductance
k12 l1 l2 {ch_lm_adj/ch_l} $ adjacent lines
k23 l2 l3 {ch_lm_adj/ch_l} $ adjacent lines
k13 l1 l3 {ch_lm_far/ch_l} $ second neighbours
r1 s1 t1 {ch_rdc*dl} $ dc resistance
r2 s2 t2 {ch_rdc*dl} $ dc resistance
r3 s3 t3 {ch_rdc*dl} $ dc resistance
xskin1 t1 b1 skin_branches rdc={ch_rdc*dl} fskin={fskin}
xskin2 t2 b2 skin_branches rdc={ch_rdc*dl} fskin={fskin}
xskin3 t3 b3 skin_branches rdc={ch_rdc*dl} fskin={fskin}
xdiel1 b1 vss dielectric cg={(ch_c - ch_cm_adj - ch_cm_far)*dl}
xdiel2 b2 vss dielectric cg={(ch_c - 2*ch_cm_adj)*dl}
xdiel3 b3 vss dielectric cg={(ch_c - ch_cm_adj - ch_cm_far)*dl}
cm12 b1 b2 {ch_cm_adj*dl} $ adjacent lines
cm23 b2 b3 {ch_cm_adj*dl} $ adjacent lines
cm13 b1 b3 {ch_cm_far*dl} $ second neighbours
.ends dq_section

* one section of the strobe pair, lines t c
.subckt dqs_section a1 a2 b1 b2 vss dl=1
.param fskin = {ch_rdc**2/(2*ch_rskin**2)}
l1 a1 s1 {ch_l*dl} $ external inductance
l2 a2 s2 {ch_l*dl} $ external inductance
k12 l1 l2 {ch_lm_pair/ch_l} $ pair coupling
r1 s1 t1 {ch_rdc*dl} $ dc resistance
r2 s2 t2 {ch_rdc*dl} $ dc resistance
xskin1 t1 b1 skin_branches rdc={ch_rdc*dl} fskin={fskin}
xskin2 t2 b2 skin_branches rdc={ch_rdc*dl} fskin={fskin}
xdiel1 b1 vss dielectric cg={(ch_c - ch_cm_pair)*dl}
xdiel2 b2 vss dielectric cg={(ch_c - ch_cm_pair)*dl}
cm12 b1 b2 {ch_cm_pair*dl} $ pair coupling
.ends dqs_section

* extra_ps adds delay at the 50 % crossing of the driver's step, len is in metres
.subckt dq_bundle nb1_n dq_n nb2_n nb1_f dq_f nb2_f vss len={ch_length} extra_ps=0
.param dl = {(len*1e3 + extra_ps*1e-12/ch_tdmm_edge)/24}
cpad_nb1_n nb1_n vss {ch_cpad} $ pad metal, 200 fF with esd_pad
cpad_dq_n dq_n vss {ch_cpad} $ pad metal, 200 fF with esd_pad
cpad_nb2_n nb2_n vss {ch_cpad} $ pad metal, 200 fF with esd_pad
cpad_nb1_f nb1_f vss {ch_cpad} $ pad metal, 200 fF with esd_pad
cpad_dq_f dq_f vss {ch_cpad} $ pad metal, 200 fF with esd_pad
cpad_nb2_f nb2_f vss {ch_cpad} $ pad metal, 200 fF with esd_pad
x1 nb1_n dq_n nb2_n a1_1 a2_1 a3_1 vss dq_section dl={dl}
x2 a1_1 a2_1 a3_1 a1_2 a2_2 a3_2 vss dq_section dl={dl}
x3 a1_2 a2_2 a3_2 a1_3 a2_3 a3_3 vss dq_section dl={dl}
x4 a1_3 a2_3 a3_3 a1_4 a2_4 a3_4 vss dq_section dl={dl}
x5 a1_4 a2_4 a3_4 a1_5 a2_5 a3_5 vss dq_section dl={dl}
x6 a1_5 a2_5 a3_5 a1_6 a2_6 a3_6 vss dq_section dl={dl}
x7 a1_6 a2_6 a3_6 a1_7 a2_7 a3_7 vss dq_section dl={dl}
x8 a1_7 a2_7 a3_7 a1_8 a2_8 a3_8 vss dq_section dl={dl}
x9 a1_8 a2_8 a3_8 a1_9 a2_9 a3_9 vss dq_section dl={dl}
x10 a1_9 a2_9 a3_9 a1_10 a2_10 a3_10 vss dq_section dl={dl}
x11 a1_10 a2_10 a3_10 a1_11 a2_11 a3_11 vss dq_section dl={dl}
x12 a1_11 a2_11 a3_11 a1_12 a2_12 a3_12 vss dq_section dl={dl}
x13 a1_12 a2_12 a3_12 a1_13 a2_13 a3_13 vss dq_section dl={dl}
x14 a1_13 a2_13 a3_13 a1_14 a2_14 a3_14 vss dq_section dl={dl}
x15 a1_14 a2_14 a3_14 a1_15 a2_15 a3_15 vss dq_section dl={dl}
x16 a1_15 a2_15 a3_15 a1_16 a2_16 a3_16 vss dq_section dl={dl}
x17 a1_16 a2_16 a3_16 a1_17 a2_17 a3_17 vss dq_section dl={dl}
x18 a1_17 a2_17 a3_17 a1_18 a2_18 a3_18 vss dq_section dl={dl}
x19 a1_18 a2_18 a3_18 a1_19 a2_19 a3_19 vss dq_section dl={dl}
x20 a1_19 a2_19 a3_19 a1_20 a2_20 a3_20 vss dq_section dl={dl}
x21 a1_20 a2_20 a3_20 a1_21 a2_21 a3_21 vss dq_section dl={dl}
x22 a1_21 a2_21 a3_21 a1_22 a2_22 a3_22 vss dq_section dl={dl}
x23 a1_22 a2_22 a3_22 a1_23 a2_23 a3_23 vss dq_section dl={dl}
x24 a1_23 a2_23 a3_23 nb1_f dq_f nb2_f vss dq_section dl={dl}
.ends dq_bundle

.subckt dqs_pair t_n c_n t_f c_f vss len={ch_length} extra_ps=0
.param dl = {(len*1e3 + extra_ps*1e-12/ch_tdmm_edge)/24}
cpad_t_n t_n vss {ch_cpad} $ pad metal, 200 fF with esd_pad
cpad_c_n c_n vss {ch_cpad} $ pad metal, 200 fF with esd_pad
cpad_t_f t_f vss {ch_cpad} $ pad metal, 200 fF with esd_pad
cpad_c_f c_f vss {ch_cpad} $ pad metal, 200 fF with esd_pad
x1 t_n c_n a1_1 a2_1 vss dqs_section dl={dl}
x2 a1_1 a2_1 a1_2 a2_2 vss dqs_section dl={dl}
x3 a1_2 a2_2 a1_3 a2_3 vss dqs_section dl={dl}
x4 a1_3 a2_3 a1_4 a2_4 vss dqs_section dl={dl}
x5 a1_4 a2_4 a1_5 a2_5 vss dqs_section dl={dl}
x6 a1_5 a2_5 a1_6 a2_6 vss dqs_section dl={dl}
x7 a1_6 a2_6 a1_7 a2_7 vss dqs_section dl={dl}
x8 a1_7 a2_7 a1_8 a2_8 vss dqs_section dl={dl}
x9 a1_8 a2_8 a1_9 a2_9 vss dqs_section dl={dl}
x10 a1_9 a2_9 a1_10 a2_10 vss dqs_section dl={dl}
x11 a1_10 a2_10 a1_11 a2_11 vss dqs_section dl={dl}
x12 a1_11 a2_11 a1_12 a2_12 vss dqs_section dl={dl}
x13 a1_12 a2_12 a1_13 a2_13 vss dqs_section dl={dl}
x14 a1_13 a2_13 a1_14 a2_14 vss dqs_section dl={dl}
x15 a1_14 a2_14 a1_15 a2_15 vss dqs_section dl={dl}
x16 a1_15 a2_15 a1_16 a2_16 vss dqs_section dl={dl}
x17 a1_16 a2_16 a1_17 a2_17 vss dqs_section dl={dl}
x18 a1_17 a2_17 a1_18 a2_18 vss dqs_section dl={dl}
x19 a1_18 a2_18 a1_19 a2_19 vss dqs_section dl={dl}
x20 a1_19 a2_19 a1_20 a2_20 vss dqs_section dl={dl}
x21 a1_20 a2_20 a1_21 a2_21 vss dqs_section dl={dl}
x22 a1_21 a2_21 a1_22 a2_22 vss dqs_section dl={dl}
x23 a1_22 a2_22 a1_23 a2_23 vss dqs_section dl={dl}
x24 a1_23 a2_23 t_f c_f vss dqs_section dl={dl}
.ends dqs_pair
