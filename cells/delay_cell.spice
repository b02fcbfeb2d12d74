* costap delay cell and tap driver
.subckt delay_cell inp inn outp outn vctrl vbn vdd vss

* symmetric loads, diode half and vctrl half matched
xln_d outn outn vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xln_c outn vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xlp_d outp outp vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xlp_c outp vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
* 1.8 um loads: lock near vctrl 0.52 V at tt and 0.27 V at ss_cold

* input pair
xin_p outn inp tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n outp inn tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: steers the whole tail with the 0.6 V swing of the previous tap

* tail
xtail tail vbn vss vss sg13_lv_nmos w=4u l=0.3u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 8 um: stays in saturation with the 0.16 V that the pair leaves it at the ss_cold lock point. With
* 4 um the replica stopped following vctrl above that lock point, and so did V_pre.

.ends delay_cell

* Each tap drives the interpolator through its own driver. Wired straight onto the line, the
* resistors between neighbouring taps close a positive loop around every cell, and the line latches.
.subckt tap_driver inp inn outp outn vctrl vbn vdd vss

* symmetric loads, two line-cell loads each
xln_d outn outn vdd vdd sg13_lv_pmos w=1.8u l=0.13u m=2 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xln_c outn vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u m=2 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xlp_d outp outp vdd vdd sg13_lv_pmos w=1.8u l=0.13u m=2 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xlp_c outp vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u m=2 as=0.612p ad=0.612p ps=4.28u pd=4.28u
* twice the line cell, for the 16 resistor units and their 30 fF on each output. Copies of the
* 1.8 um device and not one 3.6 um device, because the threshold moves with width and the driver's
* replica uses the 1.8 um device.

* input pair
xin_p outn inp tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n outp inn tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, twice the line cell's, from the same 4 um device as the driver's replica
xtail tail vbn vss vss sg13_lv_nmos w=4u l=0.3u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* A single 8 um device sits 16 mV lower in threshold than a 4 um one and carried 12% more than
* twice the current of a 4 um replica tail.

* The pair runs at twice the line cell's current density, so below about vctrl 0.35 V at tt the
* driver cannot carry twice the line's current whatever its tail gate (1.75 times at V_pre).
* A 4 um pair would, but its input capacitance made the line 17 to 19% slower.

.ends tap_driver

* The last driver carries 6 units and has no later neighbour. At full size it swings wide and
* fast and holds back the driver before it by 24 ps. At an eighth of the loads and tail the
* phases up to ph32 stay within 0.6 ps of a straight line in the open-loop runs at tt.
.subckt end_driver inp inn outp outn vctrl vbn vdd vss

* symmetric loads, an eighth of the tap driver
xln_d outn outn vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xln_c outn vctrl vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlp_d outp outp vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xlp_c outp vctrl vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* input pair
xin_p outn inp tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n outp inn tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: the same input load on t10 as a full driver

* tail, an eighth of the tap driver
xtail tail vbn vss vss sg13_lv_nmos w=1u l=0.3u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends end_driver
