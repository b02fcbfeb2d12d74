* costap core supply switches
.subckt core_switch en vdd_line vdd_drive vdd_line_on vdd_drive_on vdd vss

* Thick-oxide PMOS switch the core's two rails off with en low. The line and driver tails are 0.3 um
* lv NMOS, the leakiest length, and leak about 3.5 uA at ff and 85 C with their gates at vss. An lv
* PMOS of the same on-resistance leaks as much again, and the model's lv off current falls with
* finger width above 16 um, which a design must not lean on, so 10 um thick-oxide fingers are used.
xswitch_line vdd_line_on sleep vdd_line vdd_line sg13_hv_pmos w=10u l=0.45u m=700 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* 700 fingers: about 3.7 ohm, 9 mV at the ss_cold line current
xswitch_drive vdd_drive_on sleep vdd_drive vdd_drive sg13_hv_pmos w=10u l=0.45u m=1160 as=2.9p ad=2.9p ps=20.58u pd=20.58u
* 1160 fingers: about 2.2 ohm, 7.5 mV at the ss_cold driver current

* Hold the switched rails at vss with en low. The clamps share the switches' gate, so they let go only
* as the switches conduct; released earlier, a floating rail was kicked below vss by sleep's edge.
xclamp_line vdd_line_on sleep vss vss sg13_lv_nmos w=2u l=0.13u m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xclamp_drive vdd_drive_on sleep vss vss sg13_lv_nmos w=2u l=0.13u m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 8 um: empties a rail within about 1 ns of the supply ramp

* gate drive from en
xwake_n1 wake_n en vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xwake_p1 wake_n en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xwake_n2 wake wake_n vss vss sg13_lv_nmos w=2u l=0.13u m=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xwake_p2 wake wake_n vdd vdd sg13_lv_pmos w=4u l=0.13u m=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsleep_n sleep wake vss vss sg13_lv_nmos w=2u l=0.13u m=48 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xsleep_p sleep wake vdd vdd sg13_lv_pmos w=4u l=0.13u m=24 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 96 um NMOS in 2 um fingers: the switches' gates carry about 40 pF, pulled down within 2 ns
.ends core_switch
