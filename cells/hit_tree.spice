* costap hit tree
.subckt hit_tree hit en vref clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15 clk16 clk17 clk18 clk19 clk20 clk21 clk22 clk23 clk24 clk25 clk26 clk27 clk28 clk29 clk30 clk31 clk32 captured vddd vss

* receive the hit
xrx_n hit_n hit vss vss sg13_lv_nmos w=6u l=0.13u ng=1 m=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xrx_p hit_n hit vddd vddd sg13_lv_pmos w=12u l=0.13u ng=1 m=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
* 6 um, 12 um: fan-out of 3 into the trunk, about 35 fF on the hit pin

* drive the trunk
xtr_n trunk hit_n vss vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xtr_p trunk hit_n vddd vddd sg13_lv_pmos w=32u l=0.13u ng=1 m=1 as=9.28p ad=9.28p ps=64.58u pd=64.58u
* 16 um, 32 um: three branch inputs and the trunk wire at a fan-out of 2

* drive the branches
xbr0_n branch0 trunk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xbr0_p branch0 trunk vddd vddd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* 8 um, 16 um: twelve leaf inputs and the branch wire at a fan-out of 3
xbr1_n branch1 trunk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xbr1_p branch1 trunk vddd vddd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u
xbr2_n branch2 trunk vss vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xbr2_p branch2 trunk vddd vddd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u

* Every leaf is the same inverter on the same wire estimate, twelve to a branch. clk32 clocks the
* latch-input dummy on tap 32 with latch 0, so that a hit kicks both detector taps alike. Branches
* 0 and 1 carry one unused leaf each to match branch 2.

* leaves of branch 0, clk0 to clk10
xlf_clk0_n clk0 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk0_p0 clk0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk0_p1 clk0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk0_p2 clk0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk0_p3 clk0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 2 um, 4 x 1 um: a latch clock and its wire at a fan-out of about 2.5. The PMOS sets the clock's
* rising edge, and four instances average their length mismatch, which one wide device does not.
xlf_clk1_n clk1 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk1_p0 clk1 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk1_p1 clk1 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk1_p2 clk1 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk1_p3 clk1 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk2_n clk2 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk2_p0 clk2 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk2_p1 clk2 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk2_p2 clk2 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk2_p3 clk2 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk3_n clk3 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk3_p0 clk3 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk3_p1 clk3 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk3_p2 clk3 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk3_p3 clk3 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk4_n clk4 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk4_p0 clk4 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk4_p1 clk4 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk4_p2 clk4 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk4_p3 clk4 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk5_n clk5 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk5_p0 clk5 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk5_p1 clk5 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk5_p2 clk5 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk5_p3 clk5 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk6_n clk6 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk6_p0 clk6 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk6_p1 clk6 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk6_p2 clk6 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk6_p3 clk6 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk7_n clk7 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk7_p0 clk7 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk7_p1 clk7 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk7_p2 clk7 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk7_p3 clk7 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk8_n clk8 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk8_p0 clk8 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk8_p1 clk8 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk8_p2 clk8 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk8_p3 clk8 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk9_n clk9 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk9_p0 clk9 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk9_p1 clk9 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk9_p2 clk9 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk9_p3 clk9 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk10_n clk10 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk10_p0 clk10 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk10_p1 clk10 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk10_p2 clk10 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk10_p3 clk10 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* leaves of branch 1, clk11 to clk21
xlf_clk11_n clk11 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk11_p0 clk11 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk11_p1 clk11 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk11_p2 clk11 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk11_p3 clk11 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk12_n clk12 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk12_p0 clk12 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk12_p1 clk12 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk12_p2 clk12 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk12_p3 clk12 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk13_n clk13 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk13_p0 clk13 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk13_p1 clk13 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk13_p2 clk13 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk13_p3 clk13 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk14_n clk14 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk14_p0 clk14 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk14_p1 clk14 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk14_p2 clk14 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk14_p3 clk14 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk15_n clk15 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk15_p0 clk15 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk15_p1 clk15 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk15_p2 clk15 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk15_p3 clk15 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk16_n clk16 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk16_p0 clk16 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk16_p1 clk16 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk16_p2 clk16 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk16_p3 clk16 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk17_n clk17 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk17_p0 clk17 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk17_p1 clk17 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk17_p2 clk17 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk17_p3 clk17 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk18_n clk18 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk18_p0 clk18 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk18_p1 clk18 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk18_p2 clk18 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk18_p3 clk18 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk19_n clk19 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk19_p0 clk19 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk19_p1 clk19 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk19_p2 clk19 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk19_p3 clk19 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk20_n clk20 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk20_p0 clk20 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk20_p1 clk20 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk20_p2 clk20 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk20_p3 clk20 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk21_n clk21 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk21_p0 clk21 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk21_p1 clk21 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk21_p2 clk21 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk21_p3 clk21 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* leaves of branch 2, clk22 to clk31, clk_rep and clk32
xlf_clk22_n clk22 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk22_p0 clk22 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk22_p1 clk22 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk22_p2 clk22 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk22_p3 clk22 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk23_n clk23 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk23_p0 clk23 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk23_p1 clk23 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk23_p2 clk23 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk23_p3 clk23 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk24_n clk24 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk24_p0 clk24 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk24_p1 clk24 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk24_p2 clk24 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk24_p3 clk24 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk25_n clk25 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk25_p0 clk25 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk25_p1 clk25 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk25_p2 clk25 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk25_p3 clk25 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk26_n clk26 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk26_p0 clk26 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk26_p1 clk26 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk26_p2 clk26 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk26_p3 clk26 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk27_n clk27 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk27_p0 clk27 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk27_p1 clk27 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk27_p2 clk27 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk27_p3 clk27 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk28_n clk28 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk28_p0 clk28 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk28_p1 clk28 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk28_p2 clk28 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk28_p3 clk28 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk29_n clk29 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk29_p0 clk29 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk29_p1 clk29 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk29_p2 clk29 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk29_p3 clk29 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk30_n clk30 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk30_p0 clk30 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk30_p1 clk30 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk30_p2 clk30 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk30_p3 clk30 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk31_n clk31 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk31_p0 clk31 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk31_p1 clk31 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk31_p2 clk31 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk31_p3 clk31 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk_rep_n clk_rep branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk_rep_p0 clk_rep branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk_rep_p1 clk_rep branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk_rep_p2 clk_rep branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk_rep_p3 clk_rep branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk32_n clk32 branch2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_clk32_p0 clk32 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk32_p1 clk32 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk32_p2 clk32 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk32_p3 clk32 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* unused leaves of branches 0 and 1
xlf_spare0_n spare0 branch0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_spare0_p0 spare0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_spare0_p1 spare0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_spare0_p2 spare0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_spare0_p3 spare0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_spare1_n spare1 branch1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlf_spare1_p0 spare1 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_spare1_p1 spare1 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_spare1_p2 spare1 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_spare1_p3 spare1 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Replica latch with D tied high. It copies the capture latch, with its two clock inverters and
* its four regeneration devices a side each drawn as one device of the same total width, and its
* held-bit latch. The qb gate takes vss in place of q, so that
* rep_q falls again with the hit.
xrep_in_d rep_di_d vddd rep_tail vss sg13_lv_nmos w=2u l=0.4u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrep_in_r rep_di_r vref rep_tail vss sg13_lv_nmos w=6u l=0.6u ng=1 m=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xrep_tail rep_tail clk_rep vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xrep_pre_d rep_di_d clk_rep vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrep_pre_r rep_di_r clk_rep vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrep_ck_n rep_clk_n clk_rep vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrep_ck_p rep_clk_n clk_rep vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrep_ck2_n rep_clk_d rep_clk_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrep_ck2_p rep_clk_d rep_clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_dis_d rep_di_d rep_clk_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_dis_r rep_di_r rep_clk_d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_top rep_top rep_clk_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xrep_lp_d rep_set rep_reset rep_top vddd sg13_lv_pmos w=6u l=0.2u ng=1 m=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xrep_lp_r rep_reset rep_set rep_top vddd sg13_lv_pmos w=6u l=0.2u ng=1 m=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
xrep_ln_d rep_set rep_reset vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_ln_r rep_reset rep_set vss vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_rst_d rep_set rep_di_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrep_rst_r rep_reset rep_di_r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrep_qb_ps rep_qb_m rep_set vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_qb_pq rep_qb vss rep_qb_m vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_qb_ns rep_qb rep_set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_q_pr rep_q_m rep_reset vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_q_pq rep_q rep_qb rep_q_m vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_q_nr rep_q rep_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_q_nq rep_q rep_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* captured, the replica output two stages later
* rep_q rises on the same path as the q of a latch with D high, the slowest to resolve.
xcap1_n cap_b rep_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcap1_p cap_b rep_q vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcap2_n captured cap_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcap2_p captured cap_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 1 um, 2 um: drives the output wire and a flip-flop input

* reference divider, off with en low so that vref rests at vddd
xref_t vddd vref vss rppd w=0.5u l=19.25u b=0 m=1
xref_b vref ref_sw vss rppd w=0.5u l=19.25u b=0 m=1
* 10 kohm each, 60 uA at 1.2 V: vref settles with 10 ns against the capacitor, within about
* 20 mV 35 ns after en

xref_sw ref_sw en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 4 um: about 200 ohm, 2% of the lower leg
xref_c vref vss cap_cmim w=36.5u l=36.5u
* 2 pF: holds vref against the kickback of 33 latches
xref_up vref en vddd vddd sg13_lv_pmos w=8u l=0.13u ng=1 m=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* 8 um: charges the 2 pF to vddd within about 1 ns of the supply with en low, where the 10 kohm
* upper leg alone takes 20 ns per time constant and shows up as standby current

* wire estimates
cw_hitn hit_n vss 5f
cw_trunk trunk vss 20f
cw_branch0 branch0 vss 12f
cw_branch1 branch1 vss 12f
cw_branch2 branch2 vss 12f
cw_clk0 clk0 vss 3f
cw_clk1 clk1 vss 3f
cw_clk2 clk2 vss 3f
cw_clk3 clk3 vss 3f
cw_clk4 clk4 vss 3f
cw_clk5 clk5 vss 3f
cw_clk6 clk6 vss 3f
cw_clk7 clk7 vss 3f
cw_clk8 clk8 vss 3f
cw_clk9 clk9 vss 3f
cw_clk10 clk10 vss 3f
cw_clk11 clk11 vss 3f
cw_clk12 clk12 vss 3f
cw_clk13 clk13 vss 3f
cw_clk14 clk14 vss 3f
cw_clk15 clk15 vss 3f
cw_clk16 clk16 vss 3f
cw_clk17 clk17 vss 3f
cw_clk18 clk18 vss 3f
cw_clk19 clk19 vss 3f
cw_clk20 clk20 vss 3f
cw_clk21 clk21 vss 3f
cw_clk22 clk22 vss 3f
cw_clk23 clk23 vss 3f
cw_clk24 clk24 vss 3f
cw_clk25 clk25 vss 3f
cw_clk26 clk26 vss 3f
cw_clk27 clk27 vss 3f
cw_clk28 clk28 vss 3f
cw_clk29 clk29 vss 3f
cw_clk30 clk30 vss 3f
cw_clk31 clk31 vss 3f
cw_clk_rep clk_rep vss 3f
cw_clk32 clk32 vss 3f
cw_spare0 spare0 vss 3f
cw_spare1 spare1 vss 3f
cw_vref vref vss 20f
cw_captured captured vss 10f
cw_cap_b cap_b vss 0.5f
cw_rep_did rep_di_d vss 0.5f
cw_rep_dir rep_di_r vss 0.5f
cw_rep_tail rep_tail vss 0.5f
cw_rep_clkn rep_clk_n vss 0.5f
cw_rep_clkd rep_clk_d vss 0.5f
cw_rep_top rep_top vss 0.5f
cw_rep_set rep_set vss 1f
cw_rep_reset rep_reset vss 1f
cw_rep_qb rep_qb vss 1f
cw_rep_q rep_q vss 5f
.ends hit_tree
