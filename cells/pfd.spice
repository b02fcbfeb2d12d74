* costap phase-frequency detector
.subckt pfd ref fb en_ref en_fb up upb dn dnb vdd vss

* input enables
xer_p en_refb en_ref vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xer_n en_refb en_ref vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xef_p en_fbb en_fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xef_n en_fbb en_fb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Each side is a true single-phase dynamic flop with D tied high. Its first node xr precharges while
* ref is low, a ref edge then discharges upbi, and rst or a low enable pulls xr down to clear the flop.
* reference side
xr_p1 r1 ref vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xr_p2 r2 rst r1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xr_p3 xr en_refb r2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xr_n1 xr rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xr_n2 xr en_refb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xr_p4 upbi xr vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xr_n3 upbi ref r3 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xr_n4 r3 xr vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 um: the discharge of upbi starts the pump pulse, keep it short against the reset path

* feedback side, a copy
xf_p1 f1 fb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xf_p2 f2 rst f1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xf_p3 xf en_fbb f2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xf_n1 xf rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xf_n2 xf en_fbb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xf_p4 dnbi xf vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xf_n3 dnbi fb f3 vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xf_n4 f3 xf vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* reset, rst = up and dn
xrs_p1 rs1 upbi vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrs_p2 rst dnbi rs1 vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrs_n1 rst upbi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrs_n2 rst dnbi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* outputs, each complement through two inverters and each true output through a pass gate and an
* inverter, so that both reach the pump together
xu1_p upa upbi vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xu1_n upa upbi vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xu2_p upb upa vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xu2_n upb upa vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xut_n upbi vdd upt vss sg13_lv_nmos w=0.65u l=0.13u as=0.189p ad=0.189p ps=1.88u pd=1.88u
xut_p upbi vss upt vdd sg13_lv_pmos w=1.3u l=0.13u as=0.377p ad=0.377p ps=3.18u pd=3.18u
xu3_p up upt vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xu3_n up upt vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xd1_p dna dnbi vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xd1_n dna dnbi vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xd2_p dnb dna vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xd2_n dnb dna vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdt_n dnbi vdd dnt vss sg13_lv_nmos w=0.65u l=0.13u as=0.189p ad=0.189p ps=1.88u pd=1.88u
xdt_p dnbi vss dnt vdd sg13_lv_pmos w=1.3u l=0.13u as=0.377p ad=0.377p ps=3.18u pd=3.18u
xd3_p dn dnt vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xd3_n dn dnt vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* wire estimates
cw_xr xr vss 0.5f
cw_xf xf vss 0.5f
cw_upbi upbi vss 1f
cw_upa upa vss 0.5f
cw_upt upt vss 0.5f
cw_dnbi dnbi vss 1f
cw_dna dna vss 0.5f
cw_dnt dnt vss 0.5f
cw_rst rst vss 1f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
.ends pfd
