* costap tap tee
.subckt tap_tee in out vdd vss

* Every tap buffer output carries one of these, so that the detector and start-up inputs on taps 0 and
* 32 load those taps exactly like the latches' neighbours. Only taps 0 and 32 use the output.
xtee_n out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xtee_p out in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 0.5 um, 1 um: about 1.5 fF on the tap, drives an inv_2 at a fan-out of about 3

* wire estimate
cw_out out vss 0.5f
.ends tap_tee
