* costap hit tree
.subckt hit_tree hit en vref clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15 clk16 clk17 clk18 clk19 clk20 clk21 clk22 clk23 clk24 clk25 clk26 clk27 clk28 clk29 clk30 clk31 captured vddd vss

* hit receiver
xrx_n0 hit_n hit vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xrx_n1 hit_n hit vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xrx_n2 hit_n hit vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xrx_n3 hit_n hit vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
xrx_p0 hit_n hit vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xrx_p1 hit_n hit vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xrx_p2 hit_n hit vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
xrx_p3 hit_n hit vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* 6 um, 12 um: fan-out of 3 into the trunk, about 35 fF on the hit pin

* trunk
xtr_n0 trunk hit_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr_n1 trunk hit_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr_n2 trunk hit_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr_n3 trunk hit_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr_n4 trunk hit_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr_n5 trunk hit_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr_n6 trunk hit_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr_n7 trunk hit_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr_p0 trunk hit_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtr_p1 trunk hit_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtr_p2 trunk hit_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtr_p3 trunk hit_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtr_p4 trunk hit_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtr_p5 trunk hit_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtr_p6 trunk hit_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtr_p7 trunk hit_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 16 um, 32 um: three branch inputs and the trunk wire at a fan-out of 2

* branch 0
xbr0_n0 branch0 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr0_n1 branch0 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr0_n2 branch0 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr0_n3 branch0 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr0_p0 branch0 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr0_p1 branch0 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr0_p2 branch0 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr0_p3 branch0 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 8 um, 16 um: eleven leaf inputs and the branch wire at a fan-out of 3

* branch 1
xbr1_n0 branch1 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr1_n1 branch1 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr1_n2 branch1 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr1_n3 branch1 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr1_p0 branch1 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr1_p1 branch1 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr1_p2 branch1 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr1_p3 branch1 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* branch 2
xbr2_n0 branch2 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr2_n1 branch2 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr2_n2 branch2 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr2_n3 branch2 trunk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbr2_p0 branch2 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr2_p1 branch2 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr2_p2 branch2 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbr2_p3 branch2 trunk vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Every leaf is the same inverter on the same wire estimate, eleven to a branch.
* Leaf devices are split into 4 instances, as they are drawn, because the kit's
* length mismatch does not shrink with width.

* leaves of branch 0, clk0 to clk10
xlf_clk0_n0 clk0 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk0_n1 clk0 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk0_n2 clk0 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk0_n3 clk0 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk0_p0 clk0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk0_p1 clk0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk0_p2 clk0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk0_p3 clk0 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* 2 um, 4 um: a latch clock and its wire at a fan-out of 2
xlf_clk1_n0 clk1 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk1_n1 clk1 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk1_n2 clk1 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk1_n3 clk1 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk1_p0 clk1 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk1_p1 clk1 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk1_p2 clk1 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk1_p3 clk1 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk2_n0 clk2 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk2_n1 clk2 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk2_n2 clk2 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk2_n3 clk2 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk2_p0 clk2 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk2_p1 clk2 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk2_p2 clk2 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk2_p3 clk2 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk3_n0 clk3 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk3_n1 clk3 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk3_n2 clk3 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk3_n3 clk3 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk3_p0 clk3 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk3_p1 clk3 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk3_p2 clk3 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk3_p3 clk3 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk4_n0 clk4 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk4_n1 clk4 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk4_n2 clk4 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk4_n3 clk4 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk4_p0 clk4 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk4_p1 clk4 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk4_p2 clk4 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk4_p3 clk4 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk5_n0 clk5 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk5_n1 clk5 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk5_n2 clk5 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk5_n3 clk5 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk5_p0 clk5 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk5_p1 clk5 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk5_p2 clk5 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk5_p3 clk5 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk6_n0 clk6 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk6_n1 clk6 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk6_n2 clk6 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk6_n3 clk6 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk6_p0 clk6 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk6_p1 clk6 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk6_p2 clk6 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk6_p3 clk6 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk7_n0 clk7 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk7_n1 clk7 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk7_n2 clk7 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk7_n3 clk7 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk7_p0 clk7 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk7_p1 clk7 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk7_p2 clk7 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk7_p3 clk7 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk8_n0 clk8 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk8_n1 clk8 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk8_n2 clk8 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk8_n3 clk8 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk8_p0 clk8 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk8_p1 clk8 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk8_p2 clk8 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk8_p3 clk8 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk9_n0 clk9 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk9_n1 clk9 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk9_n2 clk9 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk9_n3 clk9 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk9_p0 clk9 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk9_p1 clk9 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk9_p2 clk9 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk9_p3 clk9 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk10_n0 clk10 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk10_n1 clk10 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk10_n2 clk10 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk10_n3 clk10 branch0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk10_p0 clk10 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk10_p1 clk10 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk10_p2 clk10 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk10_p3 clk10 branch0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* leaves of branch 1, clk11 to clk21
xlf_clk11_n0 clk11 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk11_n1 clk11 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk11_n2 clk11 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk11_n3 clk11 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk11_p0 clk11 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk11_p1 clk11 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk11_p2 clk11 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk11_p3 clk11 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk12_n0 clk12 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk12_n1 clk12 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk12_n2 clk12 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk12_n3 clk12 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk12_p0 clk12 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk12_p1 clk12 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk12_p2 clk12 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk12_p3 clk12 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk13_n0 clk13 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk13_n1 clk13 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk13_n2 clk13 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk13_n3 clk13 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk13_p0 clk13 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk13_p1 clk13 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk13_p2 clk13 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk13_p3 clk13 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk14_n0 clk14 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk14_n1 clk14 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk14_n2 clk14 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk14_n3 clk14 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk14_p0 clk14 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk14_p1 clk14 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk14_p2 clk14 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk14_p3 clk14 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk15_n0 clk15 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk15_n1 clk15 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk15_n2 clk15 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk15_n3 clk15 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk15_p0 clk15 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk15_p1 clk15 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk15_p2 clk15 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk15_p3 clk15 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk16_n0 clk16 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk16_n1 clk16 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk16_n2 clk16 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk16_n3 clk16 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk16_p0 clk16 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk16_p1 clk16 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk16_p2 clk16 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk16_p3 clk16 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk17_n0 clk17 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk17_n1 clk17 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk17_n2 clk17 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk17_n3 clk17 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk17_p0 clk17 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk17_p1 clk17 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk17_p2 clk17 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk17_p3 clk17 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk18_n0 clk18 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk18_n1 clk18 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk18_n2 clk18 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk18_n3 clk18 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk18_p0 clk18 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk18_p1 clk18 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk18_p2 clk18 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk18_p3 clk18 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk19_n0 clk19 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk19_n1 clk19 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk19_n2 clk19 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk19_n3 clk19 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk19_p0 clk19 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk19_p1 clk19 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk19_p2 clk19 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk19_p3 clk19 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk20_n0 clk20 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk20_n1 clk20 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk20_n2 clk20 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk20_n3 clk20 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk20_p0 clk20 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk20_p1 clk20 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk20_p2 clk20 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk20_p3 clk20 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk21_n0 clk21 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk21_n1 clk21 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk21_n2 clk21 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk21_n3 clk21 branch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk21_p0 clk21 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk21_p1 clk21 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk21_p2 clk21 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk21_p3 clk21 branch1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* leaves of branch 2, clk22 to clk31 and clk_rep
xlf_clk22_n0 clk22 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk22_n1 clk22 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk22_n2 clk22 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk22_n3 clk22 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk22_p0 clk22 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk22_p1 clk22 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk22_p2 clk22 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk22_p3 clk22 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk23_n0 clk23 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk23_n1 clk23 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk23_n2 clk23 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk23_n3 clk23 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk23_p0 clk23 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk23_p1 clk23 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk23_p2 clk23 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk23_p3 clk23 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk24_n0 clk24 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk24_n1 clk24 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk24_n2 clk24 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk24_n3 clk24 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk24_p0 clk24 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk24_p1 clk24 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk24_p2 clk24 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk24_p3 clk24 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk25_n0 clk25 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk25_n1 clk25 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk25_n2 clk25 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk25_n3 clk25 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk25_p0 clk25 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk25_p1 clk25 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk25_p2 clk25 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk25_p3 clk25 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk26_n0 clk26 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk26_n1 clk26 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk26_n2 clk26 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk26_n3 clk26 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk26_p0 clk26 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk26_p1 clk26 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk26_p2 clk26 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk26_p3 clk26 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk27_n0 clk27 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk27_n1 clk27 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk27_n2 clk27 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk27_n3 clk27 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk27_p0 clk27 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk27_p1 clk27 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk27_p2 clk27 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk27_p3 clk27 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk28_n0 clk28 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk28_n1 clk28 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk28_n2 clk28 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk28_n3 clk28 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk28_p0 clk28 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk28_p1 clk28 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk28_p2 clk28 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk28_p3 clk28 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk29_n0 clk29 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk29_n1 clk29 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk29_n2 clk29 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk29_n3 clk29 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk29_p0 clk29 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk29_p1 clk29 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk29_p2 clk29 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk29_p3 clk29 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk30_n0 clk30 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk30_n1 clk30 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk30_n2 clk30 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk30_n3 clk30 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk30_p0 clk30 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk30_p1 clk30 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk30_p2 clk30 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk30_p3 clk30 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk31_n0 clk31 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk31_n1 clk31 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk31_n2 clk31 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk31_n3 clk31 branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk31_p0 clk31 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk31_p1 clk31 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk31_p2 clk31 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk31_p3 clk31 branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk_rep_n0 clk_rep branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk_rep_n1 clk_rep branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk_rep_n2 clk_rep branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk_rep_n3 clk_rep branch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xlf_clk_rep_p0 clk_rep branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk_rep_p1 clk_rep branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk_rep_p2 clk_rep branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xlf_clk_rep_p3 clk_rep branch2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Replica latch with D tied high. It copies the capture latch up to the output
* inverters and leaves out the SR latch.
xrep_in_d0 rep_di_d vddd rep_tail vss sg13_lv_nmos w=1u l=0.4u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_in_d1 rep_di_d vddd rep_tail vss sg13_lv_nmos w=1u l=0.4u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_in_r0 rep_di_r vref rep_tail vss sg13_lv_nmos w=1u l=0.4u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_in_r1 rep_di_r vref rep_tail vss sg13_lv_nmos w=1u l=0.4u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_tail0 rep_tail clk_rep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_tail1 rep_tail clk_rep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_tail2 rep_tail clk_rep vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_pre_d rep_di_d clk_rep vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_pre_r rep_di_r clk_rep vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_ck_n0 rep_clk_n clk_rep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_ck_n1 rep_clk_n clk_rep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_ck_p0 rep_clk_n clk_rep vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_ck_p1 rep_clk_n clk_rep vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_ck2_n rep_clk_d rep_clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_ck2_p rep_clk_d rep_clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_dis_d0 rep_di_d rep_clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_dis_d1 rep_di_d rep_clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_dis_r0 rep_di_r rep_clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_dis_r1 rep_di_r rep_clk_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_top0 rep_top rep_clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_top1 rep_top rep_clk_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_lp_d0 rep_set rep_reset rep_top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_lp_d1 rep_set rep_reset rep_top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_lp_d2 rep_set rep_reset rep_top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_lp_d3 rep_set rep_reset rep_top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_lp_r0 rep_reset rep_set rep_top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_lp_r1 rep_reset rep_set rep_top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_lp_r2 rep_reset rep_set rep_top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_lp_r3 rep_reset rep_set rep_top vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_ln_d0 rep_set rep_reset vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_ln_d1 rep_set rep_reset vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_ln_r0 rep_reset rep_set vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_ln_r1 rep_reset rep_set vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_rst_d0 rep_set rep_di_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_rst_d1 rep_set rep_di_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_rst_r0 rep_reset rep_di_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_rst_r1 rep_reset rep_di_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_si_n rep_set_n rep_set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_si_p rep_set_n rep_set vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrep_ri_n rep_reset_n rep_reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xrep_ri_p rep_reset_n rep_reset vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* captured, the resolved replica output
* Three stages follow set_n so that captured rises after the slower D-low latches.
xcap1_n cap_a rep_set_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcap1_p cap_a rep_set_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcap2_n cap_b cap_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcap2_p cap_b cap_a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcap3_n captured cap_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcap3_p captured cap_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 1 um, 2 um: drives the output wire and a flip-flop input

* reference divider, off with en low so that vref rests at vddd
xref_t vddd vref vss rppd w=0.5u l=38.5u b=0 m=1
xref_b vref ref_sw vss rppd w=0.5u l=38.5u b=0 m=1
* 20 kohm each: 30 uA at 1.2 V
xref_sw ref_sw en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* 4 um: about 200 ohm, 1% of the lower leg
xref_c vref vss cap_cmim w=36.5u l=36.5u
* 2 pF: holds vref against the kickback of 33 latches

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
cw_vref vref vss 20f
cw_captured captured vss 10f
cw_cap_a cap_a vss 0.5f
cw_cap_b cap_b vss 0.5f
cw_rep_did rep_di_d vss 0.5f
cw_rep_dir rep_di_r vss 0.5f
cw_rep_tail rep_tail vss 0.5f
cw_rep_clkn rep_clk_n vss 0.5f
cw_rep_clkd rep_clk_d vss 0.5f
cw_rep_top rep_top vss 0.5f
cw_rep_set rep_set vss 1f
cw_rep_reset rep_reset vss 1f
cw_rep_setn rep_set_n vss 0.5f
cw_rep_resetn rep_reset_n vss 0.5f
.ends hit_tree
