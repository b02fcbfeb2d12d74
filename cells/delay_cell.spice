* costap delay cell and tap driver
.subckt delay_cell inp inn outp outn vctrl vbn vdd vss

* symmetric loads, diode half and vctrl half matched
xln_d outn outn vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xln_c outn vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xlp_d outp outp vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xlp_c outp vctrl vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
* 1.8 um loads: lock near vctrl 0.51 V at tt and 0.31 V at ss_hot, where V_pre still gives 0.75 T

* input pair
xin_p outn inp tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n outp inn tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um: steers the whole tail with the 0.6 V swing of the previous tap

* tail
xtail tail vbn vss vss sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.3 um: keeps 0.2 V of headroom under the pair at ss_cold

* wire estimates
cwn outn vss 2f
cwp outp vss 2f
.ends delay_cell

* Each tap drives the interpolator through its own driver. Wired straight onto the line, the
* resistors between neighbouring taps close a positive loop around every cell, and the line latches.
.subckt tap_driver inp inn outp outn vctrl vbn vdd vss

* symmetric loads, twice the line cell
xln_d outn outn vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xln_c outn vctrl vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xlp_d outp outp vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xlp_c outp vctrl vdd vdd sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u
* 3.6 um: twice the line cell, for the 16 resistor units and their 30 fF on each output

* input pair
xin_p outn inp tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n outp inn tail vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail
xtail tail vbn vss vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wire estimates
cwn outn vss 3f
cwp outp vss 3f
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

* tail
xtail tail vbn vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cwn outn vss 3f
cwp outp vss 3f
.ends end_driver
