* Mixers, both channels

.subckt mixers in_p in_n lo0_p lo0_n lo1_p lo1_n out0_p out0_n out1_p out1_n nbias vdd vss

* Channel 0 transconductor
xin0_p d0_p in_p s0_p vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ gm/Id near 18 for HD3, tail headroom at 1.05 V in
xin0_n d0_n in_n s0_n vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ gm/Id near 18 for HD3, tail headroom at 1.05 V in
xdeg0 s0_p s0_n vss sky130_fd_pr__res_high_po w=12 l=22.2  $ gain and HD3, 12 um wide for channel gain matching

* Channel 0 tail
* W=160 rather than 150 makes up for channel-length modulation, since the tail
* sits at 0.4 V while the bias diode sits at 0.75 V
xtail0_p s0_p nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.48  $ current, saturation voltage of the bias unit
xtail0_n s0_n nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.48  $ current, saturation voltage of the bias unit

* Channel 0 switches
* Low-threshold switches keep the pair drains near 0.85 V at ss_cold
xon0_p out0_n lo0_p d0_p vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32  $ pair headroom at 1.2 V in, ss_hot
xon0_n out0_p lo0_p d0_n vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32  $ pair headroom at 1.2 V in, ss_hot
xdump0_pp out0_p lo0_n d0_p vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ half the on-switch, same drain level
xdump0_pn out0_n lo0_n d0_p vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ half the on-switch, same drain level
xdump0_np out0_p lo0_n d0_n vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ half the on-switch, same drain level
xdump0_nn out0_n lo0_n d0_n vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ half the on-switch, same drain level

* Channel 0 loads
xload0_p vdd out0_p vss sky130_fd_pr__res_high_po w=12 l=21.2  $ output level, 12 um wide for channel gain matching
xload0_n vdd out0_n vss sky130_fd_pr__res_high_po w=12 l=21.2  $ output level, 12 um wide for channel gain matching

* Channel 1 transconductor
xin1_p d1_p in_p s1_p vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ gm/Id near 18 for HD3, tail headroom at 1.05 V in
xin1_n d1_n in_n s1_n vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.25 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38  $ gm/Id near 18 for HD3, tail headroom at 1.05 V in
xdeg1 s1_p s1_n vss sky130_fd_pr__res_high_po w=12 l=22.2  $ gain and HD3, 12 um wide for channel gain matching

* Channel 1 tail
xtail1_p s1_p nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.48  $ current, saturation voltage of the bias unit
xtail1_n s1_n nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.48  $ current, saturation voltage of the bias unit

* Channel 1 switches
xon1_p out1_n lo1_p d1_p vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32  $ pair headroom at 1.2 V in, ss_hot
xon1_n out1_p lo1_p d1_n vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32  $ pair headroom at 1.2 V in, ss_hot
xdump1_pp out1_p lo1_n d1_p vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ half the on-switch, same drain level
xdump1_pn out1_n lo1_n d1_p vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ half the on-switch, same drain level
xdump1_np out1_p lo1_n d1_n vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ half the on-switch, same drain level
xdump1_nn out1_n lo1_n d1_n vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  $ half the on-switch, same drain level

* Channel 1 loads
xload1_p vdd out1_p vss sky130_fd_pr__res_high_po w=12 l=21.2  $ output level, 12 um wide for channel gain matching
xload1_n vdd out1_n vss sky130_fd_pr__res_high_po w=12 l=21.2  $ output level, 12 um wide for channel gain matching

.ends
