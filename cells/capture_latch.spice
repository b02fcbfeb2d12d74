* costap capture latch
.subckt capture_latch d clk vref q vddd vss

* integrate D against vref on di_d and di_r
xin_d di_d d tail vss sg13_lv_nmos w=2u l=0.4u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xin_r di_r vref tail vss sg13_lv_nmos w=2u l=0.4u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 um / 0.4 um: the long channel has a lower Vth, so the vref side still conducts at ss_cold; 0.8 um2 a side for about 6 mV pair offset
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* 3 um: pulls the pair sources to vss within a few ps of the clock edge
xpre_d di_d clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpre_r di_r clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 um: recharges an integrating node and the tail within 150 ps of the clock falling

* invert the clock for the latch supply switch
xck_n clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xck_p clk_n clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 1 um, 2 um: drives the latch supply switch and the second clock stage

* delay the clock for the discharge devices
xck2_n clk_d clk_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xck2_p clk_d clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 2 um, 1 um: a fast fall, so that the discharge lets go of the integrating nodes early

* Discharge both integrating nodes two gate delays after the clock. A D edge that
* arrives late would otherwise leave one node half way, hold its reset device half
* on and stall the latch. The discharge also closes the aperture.
xdis_d di_d clk_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdis_r di_r clk_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1 um: empties an integrating node within about 15 ps

* regenerate on set and reset, held low until their integrating node falls
xtop top clk_n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 um: latch supply switch
xlp_d0 set reset top vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlp_d1 set reset top vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlp_r0 reset set top vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlp_r1 reset set top vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 2 x 1 um: regeneration at mid-rail. One 2 um device a side raised the capture sigma
* of the 30-sample run from 2.1 to 2.65 ps.
xln_d set reset vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xln_r reset set vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1 um / 0.3 um: lower Vth than minimum length, so more gain at the metastable point
xrst_d set di_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrst_r reset di_r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1 um: holds an output low while its integrating node is high

* hold the decision in a NOR latch, q set by set and cleared by reset
* The PMOS driven by set and reset sit next to the supply, so they are on at the same
* bias whichever bit is held. A load on set or reset that followed the held bit would
* move the capture point with the previous code.
xqb_ps qb_m set vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqb_pq qb q qb_m vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqb_ns qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xqb_nq qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xq_pr q_m reset vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xq_pq q qb q_m vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xq_nr q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xq_nq q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* 0.5 um NMOS, 1 um series PMOS: the same gate load on set and reset as an inverter of 0.5 um and 1 um

* wire estimates
cw_did di_d vss 0.5f
cw_dir di_r vss 0.5f
cw_tail tail vss 0.5f
cw_clkn clk_n vss 0.5f
cw_clkd clk_d vss 0.5f
cw_top top vss 0.5f
cw_set set vss 1f
cw_reset reset vss 1f
cw_q q vss 1f
cw_qb qb vss 1f
.ends capture_latch
