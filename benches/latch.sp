costap capture latch, one decision at a set D-to-hit skew

.include ../cells/capture_latch.spice
.include ../cells/tap_buffer.spice
.include ../cells/tap_tee.spice

* D edge against the second hit, and its direction (1 rising, 0 falling)
.param skew=0
.param rising=1

* hit edges, the D edge after the first hit and the D edge under test
.param thit1=0.4n thit1f=1n thit2=1.9n
.param tdfirst=1n
.param tdedge={thit2 + skew*1p}

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vddd}

* hit source, 50 ohm, 30 ps edges
vhit hit_src 0 pwl(0 0 {thit1} 0 {thit1+30p} {vddd} {thit1f} {vddd} {thit1f+30p} 0 {thit2} 0 {thit2+30p} {vddd})
rhit hit_src hit 50

* D source, 50 ohm, 30 ps edges. The first hit captures the opposite of the code under test, so
* that the latch must flip. The output path inverts, so the source moves the other way. The source
* starts low in both directions, because with the trim node high at the operating point the
* floating plates of the bank leave no solution.
vd d_src 0 pwl(0 0 50p 0 80p {vdd*(1-rising)} {tdfirst} {vdd*(1-rising)} {tdfirst+30p} {vdd*rising} {tdedge} {vdd*rising} {tdedge+30p} {vdd*(1-rising)})
rd d_src d_in 50

* D driver, the tap buffer's output path at code 16 from its first inverter on. Its devices have
* no mismatch, because the buffer's own share belongs to the tap errors. Away from a clock edge D
* rises as the buffer's output does in the trim bench (40 to 60% at 11.3 mV/ps at tt, 6.9 at
* ss_cold); at the capture point the latch's kickback slows it to about 8.7 and 5.6 mV/ps.
xfirst_n first d_in 0 0 sg13_lv_nmos w=0.5u l=0.13u mm_ok=0 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xfirst_p first d_in vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok=0 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtaper_n taper first 0 0 sg13_lv_nmos w=0.8u l=0.13u mm_ok=0 as=0.232p ad=0.232p ps=2.18u pd=2.18u
xtaper_p taper first vdd vdd sg13_lv_pmos w=1.6u l=0.13u mm_ok=0 as=0.464p ad=0.464p ps=3.78u pd=3.78u
xdrive_n drive taper 0 0 sg13_lv_nmos w=1.2u l=0.13u mm_ok=0 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xdrive_p drive taper vdd vdd sg13_lv_pmos w=2.4u l=0.13u mm_ok=0 as=0.696p ad=0.696p ps=5.38u pd=5.38u
xdriver driver drive 0 0 sg13_lv_nmos w=3u l=0.13u mm_ok=0 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xreset trim drive vdd vdd sg13_lv_pmos w=4u l=0.13u mm_ok=0 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xseries driver trim 0 rppd w=1u l=7u b=0 mm_ok=0
xbit0 trim 0 0 trim_bit0
xbit1 trim 0 0 trim_bit1
xbit2 trim 0 0 trim_bit2
xbit3 trim 0 0 trim_bit3
xbit4 trim vdd 0 trim_bit4
xrestore_n d trim 0 0 sg13_lv_nmos w=2u l=0.13u mm_ok=0 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrestore_p d trim vdd vdd sg13_lv_pmos w=1u l=0.13u mm_ok=0 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xassist d taper vdd vdd sg13_lv_pmos w=0.5u l=0.13u mm_ok=0 as=0.145p ad=0.145p ps=1.58u pd=1.58u
cw_first first 0 0.5f
cw_taper taper 0 0.5f
cw_drive drive 0 1f
cw_driver driver 0 1f
cw_trim trim 0 2f
cw_out d 0 2f

* the rest of the tap's load in the macro, a tee and 2 fF of wire
xtee d tee vdd 0 tap_tee
cw_d d 0 2f

* clock path, a branch driver of the hit tree and one of its eleven leaves
xbr_n hit_b hit 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xbr_p hit_b hit vddd vddd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xlf_n clk hit_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_p0 clk hit_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_p1 clk hit_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_p2 clk hit_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_p3 clk hit_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
cw_hitb hit_b 0 12f
cw_clk clk 0 3f

* the other ten leaves of the branch, as gate load
xlx_n clk_x hit_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=10 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlx_p clk_x hit_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=10 as=1.16p ad=1.16p ps=8.58u pd=8.58u
cw_clkx clk_x 0 100f

* reference, this latch's share of the shared divider and its decoupling
xref_t vddd vref 0 rppd w=0.5u l=1270u b=0 m=1
xref_b vref ref_sw 0 rppd w=0.5u l=1270u b=0 m=1
xref_sw ref_sw en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcref vref 0 cap_cmim w=6.35u l=6.35u

* latch under test, its output loaded by a wire and a flip-flop input
xdut d clk vref q vddd 0 capture_latch
cw_q q 0 5f

.control
set num_threads=1
save v(d) v(hit) v(q) v(vddd)
tran 10p 4.1n 0 10p

* D and hit crossings, D slope and the settled output
let vh = v(vddd)[0]/2
let v40 = 0.4*v(vddd)[0]
let v60 = 0.6*v(vddd)[0]
meas tran t_d when v(d)=$&vh cross=last
meas tran t_hit when v(hit)=$&vh rise=2
meas tran t_40 when v(d)=$&v40 cross=last
meas tran t_60 when v(d)=$&v60 cross=last
meas tran q_end find v(q) at=4.05n
let rail = v(vddd)[0]
let slope_mv_ps = 0.2*v(vddd)[0]/abs(t_60 - t_40)*1e-9
echo "latch_rail = $&rail"
echo "latch_q = $&q_end"
echo "latch_t_d = $&t_d"
echo "latch_t_hit = $&t_hit"
echo "latch_slope = $&slope_mv_ps"
rusage time
.endc

.end
