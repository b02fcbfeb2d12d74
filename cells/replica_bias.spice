* costap replica bias
.subckt replica_bias vctrl vbn vsense en vdd vss

* enable inverter
xenb_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* bias reference, 20 uA at 1.2 V, off with en low
xref_p pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xref_r pb rb vss rppd w=0.5u l=60u b=0
* 60 um: 31 kohm sets 20 uA with 0.6 V across it
xref_sw rb en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* amplifier tail, 6x the reference
xtail_a ptail pb vdd vdd sg13_lv_pmos w=24u l=0.5u as=8.16p ad=8.16p ps=48.68u pd=48.68u
* 24 um: 120 uA, slews 0.5 pF of tail gates by 0.5 V in 2 ns
xoff_a pb en vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
* pulls the mirror gate to vdd when off

* PMOS input pair, vctrl sits near 0.4 V
xin_rep mirr vrep ptail vdd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xin_ctl vbn vctrl ptail vdd sg13_lv_pmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 8 um x 0.3 um: 5 mV offset sigma, moderate inversion at 60 uA

* NMOS mirror load
xld_d mirr mirr vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xld_o vbn mirr vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica half cell, a copy of one side of the line cell
xrep_d vrep vrep vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xrep_c vrep vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xrep_in vrep vdd rtail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrep_t rtail vsense vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down clamp on vbn
xclamp vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compensation
xcc vbn vss cap_cmim w=5u l=5u
* 40 fF: dominant pole at vbn with the line's tail gates

* wire estimates
cw_vbn vbn vss 10f
cw_rep vrep vss 2f
.ends replica_bias
