costap capture latch, one decision at a set D-to-hit skew

.include ../cells/capture_latch.spice

* D edge against the second hit, and its direction (1 rising, 0 falling)
.param skew=0
.param rising=1

* hit edges and D edge time
.param thit1=0.1n thit1f=0.5n thit2=1.1n
.param tdedge={thit2 + skew*1p}

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
ven en 0 {vddd}

* hit source, 50 ohm, 30 ps edges
vhit hit_src 0 pwl(0 0 {thit1} 0 {thit1+30p} {vddd} {thit1f} {vddd} {thit1f+30p} 0 {thit2} 0 {thit2+30p} {vddd})
rhit hit_src hit 50

* D source, 50 ohm, 30 ps edges
vd d_src 0 pwl(0 {vddd*(1-rising)} {tdedge} {vddd*(1-rising)} {tdedge+30p} {vddd*rising})
rd d_src d_in 50

* D driver, a restoring inverter behind its own input inverter
xdi_n d_mid d_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdi_p d_mid d_in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xdo_n d d_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdo_p d d_mid vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_dmid d_mid 0 2f
cw_d d 0 4f

* clock path, a branch driver of the hit tree and one of its eleven leaves
xbr_n hit_b hit 0 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xbr_p hit_b hit vddd vddd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xlf_n clk hit_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_p clk hit_b vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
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
tran 10p 3.3n 0 10p

* D and hit crossings, D slope and the settled output
let vh = v(vddd)[0]/2
let v40 = 0.4*v(vddd)[0]
let v60 = 0.6*v(vddd)[0]
meas tran t_d when v(d)=$&vh cross=1
meas tran t_hit when v(hit)=$&vh rise=2
meas tran t_40 when v(d)=$&v40 cross=1
meas tran t_60 when v(d)=$&v60 cross=1
meas tran q_end find v(q) at=3.25n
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
