* costap charge pump
.subckt charge_pump up upb dn dnb vctrl en vdd vss

* enable
xenb_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xenb_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* The reference PMOS are gated by vctrl like the line's loads, so the pump current follows the
* line's gain across corners. A long PMOS with its gate at vss adds a floor for high vctrl. The
* sources of all PMOS gated by vctrl stay at vdd and the pump is switched at their drains, because
* switching their sources couples 0.1 V into vctrl.
xref rs vctrl vdd vdd sg13_lv_pmos w=1.44u l=1u m=3 as=0.418p ad=0.418p ps=3.46u pd=3.46u
xflr rs vss vdd vdd sg13_lv_pmos w=0.5u l=6u m=3 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 0.5 um x 6 um: about 2.5 uA a copy, a quarter of the reference at lock
xcpr a vcp rs vdd sg13_lv_pmos w=1u l=0.3u m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* sink reference, wide-swing cascode, the same size as the sink so that it starts within 1 ns
xcr a vcn ra vss sg13_lv_nmos w=1u l=0.3u m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xnref ra a vss vss sg13_lv_nmos w=2u l=0.5u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* cascode gates, about 0.15 V across the sink mirror and 0.3 V across the reference PMOS
xvcn_r vcs vctrl vdd vdd sg13_lv_pmos w=1.44u l=1u m=2 as=0.418p ad=0.418p ps=3.46u pd=3.46u
xvcn_f vcs vss vdd vdd sg13_lv_pmos w=0.5u l=6u m=2 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xvcn_sw vcn enb vcs vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xvcn vcn vcn vss vss sg13_lv_nmos w=1u l=1.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xvcp_n vcp vcn vss vss sg13_lv_nmos w=1u l=1.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xvcp vcp vcp vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* The vcp leg mirrors the vcn leg and not the reference, so the two cascode gates cannot hold
* each other off at enable.

* sink, up pulls vctrl down
xm1 n1 a vss vss sg13_lv_nmos w=2u l=0.5u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xc1 csn vcn n1 vss sg13_lv_nmos w=1u l=0.3u m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 3 copies: 27 uA at lock at typical, within 2% of the source at the lock points
xup_n vctrl up csn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xup_p vctrl upb csn vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xupd_n dmp upb csn vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xupd_p dmp up csn vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* pass gates: vctrl runs from 0.16 V to 0.65 V across corners

* source, dn pushes vctrl up
xm2v p1 vctrl vdd vdd sg13_lv_pmos w=1.44u l=1u m=3 as=0.418p ad=0.418p ps=3.46u pd=3.46u
xm2f p1 vss vdd vdd sg13_lv_pmos w=0.5u l=6u m=3 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xc2 csp vcp p1 vdd sg13_lv_pmos w=1u l=0.3u m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* a copy of the cascoded reference pair, so up and dn copy the same current
xdn_n vctrl dn csp vss sg13_lv_nmos w=1.3u l=0.13u as=0.377p ad=0.377p ps=3.18u pd=3.18u
xdn_p vctrl dnb csp vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdnd_n dmp dnb csp vss sg13_lv_nmos w=1.3u l=0.13u as=0.377p ad=0.377p ps=3.18u pd=3.18u
xdnd_p dmp dn csp vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1.3 um NMOS: csp sits above vctrl and csn below it, so the source pass gates need a wider NMOS to
* switch at the same moment as the sink's.

* Both idle currents go into one dump node held at vctrl, so csn and csp do not move when the
* current is steered and share no charge with vctrl. The node is a diode made of a copy of the
* reference pair, which sits at vctrl when it carries the reference current. During the reset pulse
* both currents leave the node together, so it does not drift at lock. The diode is trimmed to
* 1.48 um against 1.44 um in the reference, which zeroes the offset at tt. Each millivolt between
* the dump node and vctrl moves the static offset by about 0.5 ps.
xd_ref dmp dmp vdd vdd sg13_lv_pmos w=1.48u l=1u m=3 as=0.429p ad=0.429p ps=3.54u pd=3.54u
xd_flr dmp vss vdd vdd sg13_lv_pmos w=0.5u l=6u m=3 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xd_n d1 a vss vss sg13_lv_nmos w=2u l=0.5u m=3 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xd_c dmp vcn d1 vss sg13_lv_nmos w=1u l=0.3u m=3 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcd dmp vss cap_cmim w=5u l=5u
* 38 fF: holds the dump node through single pulses and still settles within 2 ns of enable

* power-down clamps
xcl_a a enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xcl_vcn vcn enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xcl_vcp vcp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* loop capacitor
xcloop vctrl vss cap_cmim w=10u l=10u
* 150 fF: with the gates on vctrl the loop gain per cycle is 0.4 to 0.5 near lock

* wire estimates
cw_csn csn vss 1f
cw_csp csp vss 1f
cw_dmp dmp vss 1f
cw_vctrl vctrl vss 3f
.ends charge_pump
