* costap capture latch
.subckt capture_latch d clk vref q vddd vss

* input stage, integrating nodes di_d and di_r
xin_d0 di_d d tail vss sg13_lv_nmos w=1u l=0.4u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xin_d1 di_d d tail vss sg13_lv_nmos w=1u l=0.4u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xin_r0 di_r vref tail vss sg13_lv_nmos w=1u l=0.4u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xin_r1 di_r vref tail vss sg13_lv_nmos w=1u l=0.4u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 2 x 1 um / 0.4 um: the long channel has a lower Vth, so the vref side still conducts at ss_cold; 0.8 um2 a side for about 6 mV pair offset
xtail0 tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtail1 tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtail2 tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 3 x 1 um: pulls the pair sources to vss within a few ps of the clock edge
xpre_d di_d clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpre_r di_r clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1 um: recharges an integrating node and the tail within 300 ps of the clock falling

* latch clocks
xck_n0 clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xck_n1 clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xck_p0 clk_n clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xck_p1 clk_n clk vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 2 x (0.5 um, 1 um): drives the latch supply switch and the second clock stage
xck2_n clk_d clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xck2_p clk_d clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 0.5 um, 1 um: delayed clock for the discharge devices

* Discharge both integrating nodes two gate delays after the clock. A D edge that
* arrives late would otherwise leave one node half way, hold its reset device half
* on and stall the latch. The discharge also closes the aperture.
xdis_d0 di_d clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdis_d1 di_d clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdis_r0 di_r clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xdis_r1 di_r clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 2 x 0.5 um: empties an integrating node within about 15 ps

* latch stage, outputs set and reset held low until released
xtop0 top clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtop1 top clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 2 x 1 um: latch supply switch
xlp_d0 set reset top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlp_d1 set reset top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlp_d2 set reset top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlp_d3 set reset top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlp_r0 reset set top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlp_r1 reset set top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlp_r2 reset set top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlp_r3 reset set top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 4 x 0.5 um: regeneration at mid-rail
xln_d0 set reset vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xln_d1 set reset vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xln_r0 reset set vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xln_r1 reset set vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 2 x 0.5 um / 0.3 um: lower Vth than minimum length, so more gain at the metastable point
xrst_d0 set di_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrst_d1 set di_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrst_r0 reset di_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrst_r1 reset di_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 2 x 0.5 um: holds an output low while its integrating node is high

* Timing devices are split into separate instances of at most 1 um, as they are
* drawn, because the kit's length mismatch does not shrink with width.

* output inverters
xsi_n set_n set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsi_p set_n set vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xri_n reset_n reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xri_p reset_n reset vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 0.5 um, 1 um: isolate the latch outputs from the SR latch

* SR latch, q set by set_n and cleared by reset_n
xq_p1 q set_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xq_p2 q qb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xq_n1 q qb q_m vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xq_n2 q_m set_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqb_p1 qb reset_n vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_p2 qb q vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_n1 qb q qb_m vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqb_n2 qb_m reset_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1 um series NMOS, 0.5 um PMOS: flips within about 30 ps

* wire estimates
cw_did di_d vss 0.5f
cw_dir di_r vss 0.5f
cw_tail tail vss 0.5f
cw_clkn clk_n vss 0.5f
cw_clkd clk_d vss 0.5f
cw_top top vss 0.5f
cw_set set vss 1f
cw_reset reset vss 1f
cw_setn set_n vss 0.5f
cw_resetn reset_n vss 0.5f
cw_q q vss 1f
cw_qb qb vss 1f
.ends capture_latch
