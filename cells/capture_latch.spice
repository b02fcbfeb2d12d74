* costap capture latch
.subckt capture_latch d clk vref q vddd vss

* integrate D against vref on di_d and di_r
xin_d di_d d tail vss sg13_lv_nmos w=2u l=0.4u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 um / 0.4 um: the long channel has a lower Vth, so the D side still conducts at ss_cold;
* its gate is the tap buffer's load, which the trim rows are taken with
xin_r di_r vref tail vss sg13_lv_nmos w=6u l=0.6u ng=1 m=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
* 6 um / 0.6 um: 3.6 um2, about 2 mV of Vth sigma against 4.4 mV on the D side. vref is shared
* and held by 2 pF, so the larger gate costs no tap load.
xtail tail clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* 3 um: pulls the pair sources to vss within a few ps of the clock edge
xpre_d di_d clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xpre_r di_r clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 um: recharges an integrating node and the tail within 150 ps of the clock falling

* invert the clock for the latch supply switch
xck_n0 clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xck_n1 clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xck_p0 clk_n clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xck_p1 clk_n clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 x 1 um, 2 x 2 um: drives the latch supply switch and the second clock stage. The time at which
* the supply switch opens sets the capture point, so two devices in parallel halve its Vth variance.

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
xtop top clk_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 4 um: latch supply switch, for the 6 um of regeneration devices a side
xlp_d0 set reset top vddd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xlp_d1 set reset top vddd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xlp_d2 set reset top vddd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xlp_d3 set reset top vddd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xlp_r0 reset set top vddd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xlp_r1 reset set top vddd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xlp_r2 reset set top vddd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xlp_r3 reset set top vddd sg13_lv_pmos w=1.5u l=0.2u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* 4 x 1.5 um / 0.2 um a side: regeneration at mid-rail from four devices that each draw their own
* length mismatch, with 0.2 um for a lower Vth sigma than minimum length. At the ss corners the
* latch decides about 90 ps after its clock and these devices set much of that time; 0.3 um
* slowed the regeneration and raised the sigma.
xln_d set reset vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xln_r reset set vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 1 um / 0.3 um: lower Vth than minimum length, so more gain at the metastable point
xrst_d set di_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrst_r reset di_r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 2 um: holds an output low while its integrating node is high. Its threshold sets when the output
* is let go, the largest share of the capture sigma; 3 um held the outputs longer and did no better.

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
