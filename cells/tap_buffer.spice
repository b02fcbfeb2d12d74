* costap tap buffer
* input stage, shared with the powered dummy loads
.subckt tap_stage inp inn a1 en vdd vss

* differential pair into a PMOS mirror, tail switched by en
xpd vd vd vdd vdd sg13_lv_pmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 0.3 um: mirror gain and matching against the 24 ps bins
xpm s1 vd vdd vdd sg13_lv_pmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnn vd inn com vss sg13_lv_nmos w=2u l=0.2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xnp s1 inp com vss sg13_lv_nmos w=2u l=0.2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xt com en vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1 um x 2 um: about 40 uA with en at vdd, none with en low
* output at vdd when off
xoff s1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* first inverter
xi1n a1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xi1p a1 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
cw_vd vd vss 0.5f
cw_s1 s1 vss 0.5f
.ends tap_stage

* Trim bits. A unit is two minimum MIMs in series, about 1.07 fF; the units of one bit share their
* middle node, its leak device and the bit's switch, which is electrically the same as separate
* units and keeps the netlist small enough for the whole-macro runs.
.subckt trim_bit0 top gate vss
xct0 top mid cap_cmim w=1.14u l=1.14u
xcb0 mid bot cap_cmim w=1.14u l=1.14u
xlk mid vss top vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xsw bot gate vss vss sg13_lv_nmos w=0.15u l=1.5u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends trim_bit0
.subckt trim_bit1 top gate vss
xct0 top mid cap_cmim w=1.14u l=1.14u
xcb0 mid bot cap_cmim w=1.14u l=1.14u
xct1 top mid cap_cmim w=1.14u l=1.14u
xcb1 mid bot cap_cmim w=1.14u l=1.14u
xlk mid vss top vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xsw bot gate vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.0870p ad=0.0870p ps=1.18u pd=1.18u
.ends trim_bit1
.subckt trim_bit2 top gate vss
xct0 top mid cap_cmim w=1.14u l=1.14u
xcb0 mid bot cap_cmim w=1.14u l=1.14u
xct1 top mid cap_cmim w=1.14u l=1.14u
xcb1 mid bot cap_cmim w=1.14u l=1.14u
xct2 top mid cap_cmim w=1.14u l=1.14u
xcb2 mid bot cap_cmim w=1.14u l=1.14u
xct3 top mid cap_cmim w=1.14u l=1.14u
xcb3 mid bot cap_cmim w=1.14u l=1.14u
xlk mid vss top vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xsw bot gate vss vss sg13_lv_nmos w=0.6u l=1.5u as=0.1740p ad=0.1740p ps=1.78u pd=1.78u
.ends trim_bit2
.subckt trim_bit3 top gate vss
xct0 top mid cap_cmim w=1.14u l=1.14u
xcb0 mid bot cap_cmim w=1.14u l=1.14u
xct1 top mid cap_cmim w=1.14u l=1.14u
xcb1 mid bot cap_cmim w=1.14u l=1.14u
xct2 top mid cap_cmim w=1.14u l=1.14u
xcb2 mid bot cap_cmim w=1.14u l=1.14u
xct3 top mid cap_cmim w=1.14u l=1.14u
xcb3 mid bot cap_cmim w=1.14u l=1.14u
xct4 top mid cap_cmim w=1.14u l=1.14u
xcb4 mid bot cap_cmim w=1.14u l=1.14u
xct5 top mid cap_cmim w=1.14u l=1.14u
xcb5 mid bot cap_cmim w=1.14u l=1.14u
xct6 top mid cap_cmim w=1.14u l=1.14u
xcb6 mid bot cap_cmim w=1.14u l=1.14u
xct7 top mid cap_cmim w=1.14u l=1.14u
xcb7 mid bot cap_cmim w=1.14u l=1.14u
xlk mid vss top vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xsw bot gate vss vss sg13_lv_nmos w=1.2u l=1.5u as=0.3480p ad=0.3480p ps=2.98u pd=2.98u
.ends trim_bit3
.subckt trim_bit4 top gate vss
xct0 top mid cap_cmim w=1.14u l=1.14u
xcb0 mid bot cap_cmim w=1.14u l=1.14u
xct1 top mid cap_cmim w=1.14u l=1.14u
xcb1 mid bot cap_cmim w=1.14u l=1.14u
xct2 top mid cap_cmim w=1.14u l=1.14u
xcb2 mid bot cap_cmim w=1.14u l=1.14u
xct3 top mid cap_cmim w=1.14u l=1.14u
xcb3 mid bot cap_cmim w=1.14u l=1.14u
xct4 top mid cap_cmim w=1.14u l=1.14u
xcb4 mid bot cap_cmim w=1.14u l=1.14u
xct5 top mid cap_cmim w=1.14u l=1.14u
xcb5 mid bot cap_cmim w=1.14u l=1.14u
xct6 top mid cap_cmim w=1.14u l=1.14u
xcb6 mid bot cap_cmim w=1.14u l=1.14u
xct7 top mid cap_cmim w=1.14u l=1.14u
xcb7 mid bot cap_cmim w=1.14u l=1.14u
xct8 top mid cap_cmim w=1.14u l=1.14u
xcb8 mid bot cap_cmim w=1.14u l=1.14u
xct9 top mid cap_cmim w=1.14u l=1.14u
xcb9 mid bot cap_cmim w=1.14u l=1.14u
xct10 top mid cap_cmim w=1.14u l=1.14u
xcb10 mid bot cap_cmim w=1.14u l=1.14u
xct11 top mid cap_cmim w=1.14u l=1.14u
xcb11 mid bot cap_cmim w=1.14u l=1.14u
xct12 top mid cap_cmim w=1.14u l=1.14u
xcb12 mid bot cap_cmim w=1.14u l=1.14u
xct13 top mid cap_cmim w=1.14u l=1.14u
xcb13 mid bot cap_cmim w=1.14u l=1.14u
xct14 top mid cap_cmim w=1.14u l=1.14u
xcb14 mid bot cap_cmim w=1.14u l=1.14u
xct15 top mid cap_cmim w=1.14u l=1.14u
xcb15 mid bot cap_cmim w=1.14u l=1.14u
xlk mid vss top vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xsw bot gate vss vss sg13_lv_nmos w=2.4u l=1.5u as=0.6960p ad=0.6960p ps=5.38u pd=5.38u
.ends trim_bit4

.subckt tap_buffer inp inn out en trim0 trim1 trim2 trim3 trim4 vdd vss
xs inp inn a1 en vdd vss tap_stage

* taper to the trim driver
xi2n a2 a1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xi2p a2 a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xi3n s2 a2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xi3p s2 a2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u

* The trim node falls through the rppd resistor, so the rising output edge that the bins use is
* set by R and the bank rather than by a MOS driver.
xdn drv s2 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xpu trim s2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xr drv trim vss rppd w=1u l=6.3u b=0
* 6.3 um x 1 um: about 1.7 kohm

* bank, bit k is 2^k units
xbit0 trim trim0 vss trim_bit0
xbit1 trim trim1 vss trim_bit1
xbit2 trim trim2 vss trim_bit2
xbit3 trim trim3 vss trim_bit3
xbit4 trim trim4 vss trim_bit4

* restoring inverter
xrn out trim vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xrp out trim vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* wire estimates
cw_a1 a1 vss 0.5f
cw_a2 a2 vss 0.5f
cw_s2 s2 vss 1f
cw_drv drv vss 1f
cw_trim trim vss 2f
cw_out out vss 2f
.ends tap_buffer

* powered copy of the input stage for the dummy outputs
.subckt tap_input inp inn en vdd vss
xs inp inn a1 en vdd vss tap_stage
cw_a1 a1 vss 2.5f
* 2.5 fF: the next inverter of a real buffer, estimate
.ends tap_input
