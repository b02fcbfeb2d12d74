* costap replica bias
.subckt replica_bias vctrl vbn vsense vbd vsensed en vdd vss

* enable inverter
xenb_p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* bias reference, 20 uA at 1.2 V, off with en low
xref_p pb pb vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xref_r pb rb vss rppd w=0.5u l=60u b=0
* 60 um: 31 kohm sets 20 uA with 0.6 V across it
xref_sw rb en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoff_a pb en vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
* pulls the mirror gates to vdd when off
xkick pb enb cap_cmim w=15u l=15u
* The 18 mirror units on pb hold about 320 fF, which 20 uA alone takes 9 ns to pull down at enable.
* The falling enb takes pb most of the way at once.

* Cascode gate of the amplifiers' outputs. Without the cascode, the output copy of the feedback
* diode saw vbn on its drain, and vrep sat 28 mV off vctrl at the tt preset level.
xcb_p vcas pb vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcb_u vcas vcas cmid vss sg13_lv_nmos w=4u l=0.2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcb_l cmid cmid vss vss sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* line replica, a copy of one side of the line cell
xrep_d vrep vrep vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xrep_c vrep vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xrep_in vrep vdd rtail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrep_t rtail vsense vss vss sg13_lv_nmos w=4u l=0.3u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xamp_line vctrl vrep vbn pb vcas vdd vss bias_amplifier copies=2

* driver replica, one side of the tap driver at half its width
xdrep_d vdrep vdrep vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xdrep_c vdrep vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xdrep_in vdrep vdd dtail vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrep_t dtail vsensed vss vss sg13_lv_nmos w=4u l=0.3u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xamp_drive vctrl vdrep vbd pb vcas vdd vss bias_amplifier copies=2

* power-down clamps
xclamp vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclamp_d vbd enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* compensation, 40 fF each beside the tail gates
xcc vbn vss cap_cmim w=5u l=5u
xcc_d vbd vss cap_cmim w=5u l=5u

* wire estimates
cw_vbn vbn vss 10f
cw_vbd vbd vss 10f
cw_rep vrep vss 2f
cw_drep vdrep vss 2f
.ends replica_bias

* The output is mirrored out of the input pair, so its range does not follow vctrl, and the pair's
* tail stays in saturation up to the lock point at ff_cold. Each copy is 80 uA of tail.
.subckt bias_amplifier vctrl vrep out pb vcas vdd vss copies=1

* tail, from 4 um units of the reference device
xtail ptail pb vdd vdd sg13_lv_pmos w=4u l=0.5u m={4*copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u
* A single 24 um device sits 75 mV higher in threshold than the 4 um reference and gave 47 uA for 120.

* PMOS input pair
xin_rep nrep vrep ptail vdd sg13_lv_pmos w=4u l=0.2u m={copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_ctl nctl vctrl ptail vdd sg13_lv_pmos w=4u l=0.2u m={copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.2 um: the gate capacitance on vrep sets the loop's second pole

* NMOS diodes and their copies, twice the current at the output
xdn_rep nrep nrep vss vss sg13_lv_nmos w=4u l=0.2u m={copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn_ctl nctl nctl vss vss sg13_lv_nmos w=4u l=0.2u m={copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon_rep ncas nrep vss vss sg13_lv_nmos w=4u l=0.2u m={2*copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas out vcas ncas vss sg13_lv_nmos w=4u l=0.2u m={2*copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u
xon_ctl pmir nctl vss vss sg13_lv_nmos w=4u l=0.2u m={copies} as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS mirror to the output
xdp pmir pmir vdd vdd sg13_lv_pmos w=6u l=1u m={copies} as=2.04p ad=2.04p ps=12.68u pd=12.68u
xop out pmir vdd vdd sg13_lv_pmos w=6u l=1u m={2*copies} as=2.04p ad=2.04p ps=12.68u pd=12.68u

* wire estimates
cw_nrep nrep vss 1f
cw_nctl nctl vss 1f
cw_pmir pmir vss 1f
.ends bias_amplifier
