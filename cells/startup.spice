* costap start-up and arming
.subckt startup en ref fb up vctrl vbn en_ref en_fb pump_en vdd vss

* enable and restart
xinv_en enb en vdd vss sg13g2_inv_1
xnor_rst rstn enb lost vdd vss sg13g2_nor2_1
xinv_rst rstb rstn vdd vss sg13g2_inv_1
xtie one vdd vss sg13g2_tiehi

* ref and fb see the same gates, so that this block loads both detector inputs alike
xinv_ref refb ref vdd vss sg13g2_inv_1
xinv_fb fbb fb vdd vss sg13g2_inv_1
xinv_fbd fbd fbb vdd vss sg13g2_inv_1
xdum_p vdd ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdum_n vss ref vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* dummies: the gates of xs_p1 and xs_n2, which take fb directly

* lock-loss detector: up still high half a period after a reference edge
* (not "two reference edges without a feedback edge": 1 ps of jitter around a locked edge trips that)
* The falling reference edge comes only 0.4 T after the rising one, because the tap buffer's output
* is high for about 310 ps, and the detector's up pulse at lock lasts about 190 ps. Sampled on that
* edge, up was caught still high in some locked cycles, so the sample is delayed, by 210 ps at tt,
* 150 ps at ff_cold and 320 ps at the ss corners.
xdly_a refd refb vdd vss sg13g2_inv_1
xdly_r refd refr vss rppd w=0.5u l=12u b=0
* 12 um, 6 kohm: with 21 kohm the delayed node stayed below the threshold at the ss corners, the
* flop lost its clock and held lost high, and the loop never restarted. The last two inverters
* restore a full-swing clock.
xdly_c refr vss cap_cmim w=1.8u l=1.8u
xdly_b refbr refr vdd vss sg13g2_inv_1
xdly_d refbd refbr vdd vss sg13g2_inv_1
xdly_e refbl refbd vdd vss sg13g2_inv_1
xlost lost lostb refbl up en vdd vss sg13g2_dfrbp_1

* Count feedback edges. The pump is enabled after 2, while the preset still holds vctrl against
* its enable transient, the preset is released after 4 and the detector armed after 8.
xc0 c0 c0b fbd c0b rstn vdd vss sg13g2_dfrbp_1
xc1 c1 c1b c0b c1b rstn vdd vss sg13g2_dfrbp_1
xc2 c2 c2b c1b c2b rstn vdd vss sg13g2_dfrbp_1
xpen pen penb c1 one rstn vdd vss sg13g2_dfrbp_1
xrel rel relb c2 one rstn vdd vss sg13g2_dfrbp_1
xarm arm armb c2b rel rstn vdd vss sg13g2_dfrbp_1
xbuf_pump pump_en pen vdd vss sg13g2_buf_1

* Enable the feedback side just after a rising feedback edge. Both dynamic flops that see fb need the
* following low half to precharge, so the next rising feedback edge is the first one they take.
xenfb en_fb en_fbb fbd arm rstn vdd vss sg13g2_dfrbp_1

* Enable the reference side on that first rising feedback edge. The window closes at the next
* reference edge, T less the preset span later, so this flop is a fast dynamic one and not a kit cell.
xs_p1 s1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xs_p2 sx en_fbb s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xs_n1 sx en_fbb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xs_p3 sqb sx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xs_n2 sqb fb s2 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xs_n3 s2 sx vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xs_k sqb en_ref vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* 0.3 um x 0.5 um keeper: holds sqb low, loses to xs_p3 when en_fb falls
xs_op en_ref sqb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xs_on en_ref sqb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* preset phase
xnor_pre pre rstb rel vdd vss sg13g2_nor2_1
xinv_pre preb pre vdd vss sg13g2_inv_1

* preset level V_pre and the lift for the vbn preset
xlevel pre preb pn vbq vdd vss preset_level

* The vbn preset is a follower one diode drop below vbq, so it lifts vbn to vbp. It only pulls up,
* so the bias amplifier keeps vbn and feeds nothing back into V_pre.
xb_f vdd vbq vbn vss sg13_lv_nmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u

* preset switch on vctrl
xpc_n vctrl pre pn vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpc_p vctrl preb pn vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* vctrl held at vss while en is low
xclamp vctrl enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wire estimates
cw_pn pn vss 3f
cw_vbq vbq vss 3f
cw_sx sx vss 0.5f
cw_sqb sqb vss 0.5f
cw_en_ref en_ref vss 2f
cw_en_fb en_fb vss 2f
cw_pump pump_en vss 3f
cw_refbr refbr vss 1f
cw_refbl refbl vss 1f
.ends startup

* V_pre is the output of two copies of the line's half cell with both loads diode-connected, and
* their tail gate vbp sits one diode drop above that output. The tail is three quarters of two line
* tails. With half of it V_pre lay above the ss_cold lock point. With all of it the preset span was
* 0.47 T at tt, and the loop there went back to the preset once in its first acquisition.
.subckt preset_level pre preb pn vbq vdd vss
xv_l1 pn pn vdd vdd sg13_lv_pmos w=1.8u l=0.13u m=2 as=0.522p ad=0.522p ps=4.18u pd=4.18u
xv_l2 pn pn vdd vdd sg13_lv_pmos w=1.8u l=0.13u m=2 as=0.522p ad=0.522p ps=4.18u pd=4.18u
xv_in pn pre pt vss sg13_lv_nmos w=2u l=0.13u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xv_t pt vbp vss vss sg13_lv_nmos w=4u l=0.3u m=3 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xv_d vbp vbp pn vss sg13_lv_nmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u
* 12 um: a low-density diode, about 0.41 V at tt
xv_d2 vbq vbq vbp vss sg13_lv_nmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u
xv_s vbq preb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xv_off vbq preb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* wire estimate
cw_vbp vbp vss 3f
.ends preset_level
