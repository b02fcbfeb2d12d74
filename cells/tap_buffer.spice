* costap tap buffer

* Input stage, shared with the powered dummy loads
.subckt tap_stage inp inn stage en vdd vss

* pair into a PMOS mirror
xmirror_diode mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 0.4 um: keeps the mirror's share of the input offset near 3 mV
xmirror_out stage mirror vdd vdd sg13_lv_pmos w=2u l=0.4u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpair_n mirror inn tail vss sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpair_p stage inp tail vss sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 um x 0.3 um: 7 mV pair offset sigma for about 4 fF on each interpolator output

* tail, switched by en
xtail tail en vss vss sg13_lv_nmos w=1u l=2u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1 um x 2 um with its gate at vdd: 10 uA at ss_cold to 50 uA at ff_cold. A tail biased from the
* mirror node starved at ss_cold, where vdd is close to Vtn + |Vtp|.
xoff stage en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* 0.3 um: only holds the stage output high when off

* wire estimates
cw_mirror mirror vss 0.5f
cw_stage stage vss 0.5f
.ends tap_stage

* A unit is two minimum MIMs in series, about 1.07 fF. The units of one bit share their middle and
* bottom nodes, and the bit's leak device and switch are the unit's devices with m = 2^k, which is
* electrically the same as separate units and keeps the whole-macro netlists small. A single wide
* switch is not the same: the narrow unit switch has more resistance per width, and bit 0 came out
* 10% light.
* Bit 0 switches its lower MIM across to vss instead, so that the switch is also the DC path of its
* middle node and the bit needs no leak device. It adds a fixed 1.07 fF to the trim node.
.subckt trim_bit0 top gate vss
xtop0 top middle cap_cmim w=1.14u l=1.14u
xbottom0 middle vss cap_cmim w=1.14u l=1.14u
xswitch middle gate vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* 0.5 um: shorter than the other switches because it shorts a whole MIM rather than the series
* pair, sized so that bit 0 weighs one unit at tt
.ends trim_bit0

.subckt trim_bit1 top gate vss
xtop0 top middle cap_cmim w=1.14u l=1.14u
xbottom0 middle bottom cap_cmim w=1.14u l=1.14u
xtop1 top middle cap_cmim w=1.14u l=1.14u
xbottom1 middle bottom cap_cmim w=1.14u l=1.14u
xleak middle vss top vss sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* minimum off device to the top plate: a DC path that never conducts within the swing, so the
* middle node cannot float and is not clamped when the trim node falls
xswitch bottom gate vss vss sg13_lv_nmos w=0.15u l=1.5u m=2 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* 1.5 um: the switch resistance hides part of each unit at the slow corners, where the node
* is slower, which narrows the spread of the step over the corners
.ends trim_bit1

.subckt trim_bit2 top gate vss
xtop0 top middle cap_cmim w=1.14u l=1.14u
xbottom0 middle bottom cap_cmim w=1.14u l=1.14u
xtop1 top middle cap_cmim w=1.14u l=1.14u
xbottom1 middle bottom cap_cmim w=1.14u l=1.14u
xtop2 top middle cap_cmim w=1.14u l=1.14u
xbottom2 middle bottom cap_cmim w=1.14u l=1.14u
xtop3 top middle cap_cmim w=1.14u l=1.14u
xbottom3 middle bottom cap_cmim w=1.14u l=1.14u
xleak middle vss top vss sg13_lv_nmos w=0.15u l=0.13u m=4 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xswitch bottom gate vss vss sg13_lv_nmos w=0.15u l=1.5u m=4 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends trim_bit2

.subckt trim_bit3 top gate vss
xtop0 top middle cap_cmim w=1.14u l=1.14u
xbottom0 middle bottom cap_cmim w=1.14u l=1.14u
xtop1 top middle cap_cmim w=1.14u l=1.14u
xbottom1 middle bottom cap_cmim w=1.14u l=1.14u
xtop2 top middle cap_cmim w=1.14u l=1.14u
xbottom2 middle bottom cap_cmim w=1.14u l=1.14u
xtop3 top middle cap_cmim w=1.14u l=1.14u
xbottom3 middle bottom cap_cmim w=1.14u l=1.14u
xtop4 top middle cap_cmim w=1.14u l=1.14u
xbottom4 middle bottom cap_cmim w=1.14u l=1.14u
xtop5 top middle cap_cmim w=1.14u l=1.14u
xbottom5 middle bottom cap_cmim w=1.14u l=1.14u
xtop6 top middle cap_cmim w=1.14u l=1.14u
xbottom6 middle bottom cap_cmim w=1.14u l=1.14u
xtop7 top middle cap_cmim w=1.14u l=1.14u
xbottom7 middle bottom cap_cmim w=1.14u l=1.14u
xleak middle vss top vss sg13_lv_nmos w=0.15u l=0.13u m=8 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xswitch bottom gate vss vss sg13_lv_nmos w=0.15u l=1.5u m=8 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends trim_bit3

.subckt trim_bit4 top gate vss
xtop0 top middle cap_cmim w=1.14u l=1.14u
xbottom0 middle bottom cap_cmim w=1.14u l=1.14u
xtop1 top middle cap_cmim w=1.14u l=1.14u
xbottom1 middle bottom cap_cmim w=1.14u l=1.14u
xtop2 top middle cap_cmim w=1.14u l=1.14u
xbottom2 middle bottom cap_cmim w=1.14u l=1.14u
xtop3 top middle cap_cmim w=1.14u l=1.14u
xbottom3 middle bottom cap_cmim w=1.14u l=1.14u
xtop4 top middle cap_cmim w=1.14u l=1.14u
xbottom4 middle bottom cap_cmim w=1.14u l=1.14u
xtop5 top middle cap_cmim w=1.14u l=1.14u
xbottom5 middle bottom cap_cmim w=1.14u l=1.14u
xtop6 top middle cap_cmim w=1.14u l=1.14u
xbottom6 middle bottom cap_cmim w=1.14u l=1.14u
xtop7 top middle cap_cmim w=1.14u l=1.14u
xbottom7 middle bottom cap_cmim w=1.14u l=1.14u
xtop8 top middle cap_cmim w=1.14u l=1.14u
xbottom8 middle bottom cap_cmim w=1.14u l=1.14u
xtop9 top middle cap_cmim w=1.14u l=1.14u
xbottom9 middle bottom cap_cmim w=1.14u l=1.14u
xtop10 top middle cap_cmim w=1.14u l=1.14u
xbottom10 middle bottom cap_cmim w=1.14u l=1.14u
xtop11 top middle cap_cmim w=1.14u l=1.14u
xbottom11 middle bottom cap_cmim w=1.14u l=1.14u
xtop12 top middle cap_cmim w=1.14u l=1.14u
xbottom12 middle bottom cap_cmim w=1.14u l=1.14u
xtop13 top middle cap_cmim w=1.14u l=1.14u
xbottom13 middle bottom cap_cmim w=1.14u l=1.14u
xtop14 top middle cap_cmim w=1.14u l=1.14u
xbottom14 middle bottom cap_cmim w=1.14u l=1.14u
xtop15 top middle cap_cmim w=1.14u l=1.14u
xbottom15 middle bottom cap_cmim w=1.14u l=1.14u
xleak middle vss top vss sg13_lv_nmos w=0.15u l=0.13u m=16 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xswitch bottom gate vss vss sg13_lv_nmos w=0.15u l=1.5u m=16 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends trim_bit4

.subckt tap_buffer inp inn out en trim0 trim1 trim2 trim3 trim4 vdd vss
xstage inp inn stage en vdd vss tap_stage

* first inverter
xfirst_n first stage vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xfirst_p first stage vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 0.5 um and 1 um: a light load on the stage output, which the tail charges with 10 uA at ss_cold

* taper to the trim driver
xtaper_n taper first vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xtaper_p taper first vdd vdd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xdrive_n drive taper vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive_p drive taper vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
* fanout of about 3 a stage up to the 6 um of driver and reset gates

* The trim node falls through the rppd resistor, so the output edge that the bins use is set by R
* and the bank. It is pulled up directly, because the rise must settle within half a period with
* all 31 units at ss_cold and is not trimmed.
xdriver driver drive vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
* 3 um: at ss_cold the trim node follows the slow edge of this gate at low codes, where the
* first step came out 1.67 ps with 2 um
xreset trim drive vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 4 um: the trim node is back at vdd within half a period with all units at ss_cold
xseries driver trim vss rppd w=1u l=7u b=0
* 7 um x 1 um: about 1.9 kohm, 1 ps a unit at tt, 0.8 ps at ff_cold and 1.45 ps for the
* first unit at ss_cold

* bank, bit k is 2^k units
xbit0 trim trim0 vss trim_bit0
xbit1 trim trim1 vss trim_bit1
xbit2 trim trim2 vss trim_bit2
xbit3 trim trim3 vss trim_bit3
xbit4 trim trim4 vss trim_bit4

* restoring inverter
xrestore_n out trim vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrestore_p out trim vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 2 um NMOS: holds out low against the assist until the trim node nears Vtn; 1 um PMOS: keeps out
* high for the rest of the half-cycle
* The assist pulls out up from the start of the rising half-cycle, so out rises when the
* restoring NMOS lets go near Vtn rather than when its PMOS turns on near vdd - |Vtp|. The
* PMOS threshold alone doubled the step at ss_cold against ff_cold.
xassist out taper vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 0.5 um: 14 mV/ps at out into the latch input at tt; a wider assist costs crowbar current

* wire estimates
cw_first first vss 0.5f
cw_taper taper vss 0.5f
cw_drive drive vss 1f
cw_driver driver vss 1f
cw_trim trim vss 2f
cw_out out vss 2f
.ends tap_buffer

* Powered copy of the input stage for the dummy outputs
.subckt tap_input inp inn en vdd vss
xstage inp inn stage en vdd vss tap_stage
cload stage vss 2.5f
* 2.5 fF: the first inverter's gate and wire in a real buffer, estimate. The stage output reaches the
* inputs only through the 0.6 fF overlap of the pair, so a capacitor serves, and the dummies cost
* six transistors each in the whole-macro runs.
.ends tap_input
