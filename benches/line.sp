costap line bench: power-down, enable, lock, supply step
.include ../cells/core.spice
.include ../cells/delay_cell.spice
.include ../cells/interpolator.spice
.include ../cells/replica_bias.spice
.include ../cells/pfd.spice
.include ../cells/charge_pump.spice
.include ../cells/startup.spice
.include ../cells/tap_buffer.spice
.include ../cells/capture_latch.spice

* supplies, analog supply steps by 10 mV after lock
vdd vdd 0 pwl(0 {vdd} 80n {vdd} 80.05n {vdd+0.01})
vddd vddd 0 {vddd}

* reference and enable through 50 ohm, 30 ps edges
vrefp refp_src 0 pulse(0 {vdd} 0.2n 30p 30p 360.625p 781.25p)
vrefn refn_src 0 pulse({vdd} 0 0.2n 30p 30p 360.625p 781.25p)
rrefp refp_src ref_p 50
rrefn refn_src ref_n 50
ven en_src 0 pwl(0 0 2n 0 2.03n {vdd})
ren en_src en 50

* line, bias and loop
xcore ref_p ref_n vctrl vbn
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n ph6p ph6n ph7p ph7n ph8p ph8n
+ ph9p ph9n ph10p ph10n ph11p ph11n ph12p ph12n ph13p ph13n ph14p ph14n ph15p ph15n ph16p ph16n
+ ph17p ph17n ph18p ph18n ph19p ph19n ph20p ph20n ph21p ph21n ph22p ph22n ph23p ph23n ph24p ph24n
+ ph25p ph25n ph26p ph26n ph27p ph27n ph28p ph28n ph29p ph29n ph30p ph30n ph31p ph31n ph32p ph32n
+ dum0p dum0n dum1p dum1n dum2p dum2n dum3p dum3n dum4p dum4n dum5p dum5n vdd 0 core
xbias vctrl vbn vbn en vdd 0 replica_bias
xpfd tap0 tap32 en_ref en_fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vctrl pump_en vdd 0 charge_pump
xstart en tap0 tap32 up vctrl vbn en_ref en_fb pump_en vdd 0 startup

* buffers 0 and 32 at mid-code, each into its latch input
vmid1 mid1 0 {vdd}
xbuf0 ph0p ph0n tap0 en 0 0 0 0 mid1 vdd 0 tap_buffer
xbuf32 ph32p ph32n tap32 en 0 0 0 0 mid1 vdd 0 tap_buffer
xlatch0 tap0 0 vref q0 vddd 0 capture_latch
xlatch32 tap32 0 vref q32 vddd 0 capture_latch
xvref_hi vddd vref 0 rppd w=0.5u l=100u b=0
xvref_lo vref 0 0 rppd w=0.5u l=100u b=0
cw_tap0 tap0 0 4f
cw_tap32 tap32 0 4f

* the other outputs see what a tap buffer input shows them
xin1 ph1p ph1n en vdd 0 tap_input
xin2 ph2p ph2n en vdd 0 tap_input
xin3 ph3p ph3n en vdd 0 tap_input
xin4 ph4p ph4n en vdd 0 tap_input
xin5 ph5p ph5n en vdd 0 tap_input
xin6 ph6p ph6n en vdd 0 tap_input
xin7 ph7p ph7n en vdd 0 tap_input
xin8 ph8p ph8n en vdd 0 tap_input
xin9 ph9p ph9n en vdd 0 tap_input
xin10 ph10p ph10n en vdd 0 tap_input
xin11 ph11p ph11n en vdd 0 tap_input
xin12 ph12p ph12n en vdd 0 tap_input
xin13 ph13p ph13n en vdd 0 tap_input
xin14 ph14p ph14n en vdd 0 tap_input
xin15 ph15p ph15n en vdd 0 tap_input
xin16 ph16p ph16n en vdd 0 tap_input
xin17 ph17p ph17n en vdd 0 tap_input
xin18 ph18p ph18n en vdd 0 tap_input
xin19 ph19p ph19n en vdd 0 tap_input
xin20 ph20p ph20n en vdd 0 tap_input
xin21 ph21p ph21n en vdd 0 tap_input
xin22 ph22p ph22n en vdd 0 tap_input
xin23 ph23p ph23n en vdd 0 tap_input
xin24 ph24p ph24n en vdd 0 tap_input
xin25 ph25p ph25n en vdd 0 tap_input
xin26 ph26p ph26n en vdd 0 tap_input
xin27 ph27p ph27n en vdd 0 tap_input
xin28 ph28p ph28n en vdd 0 tap_input
xin29 ph29p ph29n en vdd 0 tap_input
xin30 ph30p ph30n en vdd 0 tap_input
xin31 ph31p ph31n en vdd 0 tap_input
xdum0 dum0p dum0n en vdd 0 tap_input
xdum1 dum1p dum1n en vdd 0 tap_input
xdum2 dum2p dum2n en vdd 0 tap_input
xdum3 dum3p dum3n en vdd 0 tap_input
xdum4 dum4p dum4n en vdd 0 tap_input
xdum5 dum5p dum5n en vdd 0 tap_input

.control
set num_threads=1
save v(vdd) v(ref_p) v(en) v(vctrl) v(vbn) v(xbias.vrep) v(tap0) v(tap32)
+ v(ph0p) v(ph0n) v(ph4p) v(ph4n) v(ph8p) v(ph8n) v(ph12p) v(ph12n) v(ph16p) v(ph16n)
+ v(ph20p) v(ph20n) v(ph24p) v(ph24n) v(ph28p) v(ph28n) v(ph32p) v(ph32n)
+ v(xcore.t0p) v(xcore.t0n) v(xcore.t1p) v(xcore.t1n) v(xcore.t2p) v(xcore.t2n)
+ v(xcore.t3p) v(xcore.t3n) v(xcore.t4p) v(xcore.t4n) v(xcore.t5p) v(xcore.t5n)
+ v(xcore.t6p) v(xcore.t6n) v(xcore.t7p) v(xcore.t7n) v(xcore.t8p) v(xcore.t8n)
tran 5p 95n 0 5p

* write the differential phases for the measurement script
let ph0 = v(ph0p) - v(ph0n)
let ph4 = v(ph4p) - v(ph4n)
let ph8 = v(ph8p) - v(ph8n)
let ph12 = v(ph12p) - v(ph12n)
let ph16 = v(ph16p) - v(ph16n)
let ph20 = v(ph20p) - v(ph20n)
let ph24 = v(ph24p) - v(ph24n)
let ph28 = v(ph28p) - v(ph28n)
let ph32 = v(ph32p) - v(ph32n)
let t0 = v(xcore.t0p) - v(xcore.t0n)
let t1 = v(xcore.t1p) - v(xcore.t1n)
let t2 = v(xcore.t2p) - v(xcore.t2n)
let t3 = v(xcore.t3p) - v(xcore.t3n)
let t4 = v(xcore.t4p) - v(xcore.t4n)
let t5 = v(xcore.t5p) - v(xcore.t5n)
let t6 = v(xcore.t6p) - v(xcore.t6n)
let t7 = v(xcore.t7p) - v(xcore.t7n)
let t8 = v(xcore.t8p) - v(xcore.t8n)
let vrep = v(xbias.vrep)
set wr_singlescale
set wr_vecnames
wrdata line.txt v(vdd) v(ref_p) v(en) v(vctrl) v(vbn) vrep v(tap0) v(tap32)
+ ph0 ph4 ph8 ph12 ph16 ph20 ph24 ph28 ph32 t0 t1 t2 t3 t4 t5 t6 t7 t8
.endc
.end
