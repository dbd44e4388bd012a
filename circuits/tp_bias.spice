.subckt tp_bias vdd vss vbn vbp bias_ok

* beta multiplier
* long core devices with k = 16 put about 0.19 v on the resistor and have the area to match, so that the
* current follows their mismatch little. vbn comes from a unit diode fed by a pmos unit.
xm1 core core vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long diode, 64 um2 for matching
xm2 vbp core source vss sky130_fd_pr__nfet_01v8 w=128 l=8 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ sixteen units round xm1's, k = 16 for the resistor voltage
xm2_dummies vbp vss vbp vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ the array's four end dummies beside vbp, gates on vss so that vbp carries only their junctions
xm2_dummies_source source vss source vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ the four beside source, gates on vss so that the resistor's node carries only their junctions
xm3 core vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ pmos unit in four fingers, l = 4 in strong inversion for matching, wide for headroom at ss
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ pmos unit, 10 ua sets vbp, four fingers
xrs1 source source_1 vss sky130_fd_pr__res_high_po w=2.85 l=27.285 $ sets 10 ua with k = 16, six segments shortened for their heads to equal one of l = 170
xrs2 source_1 source_2 vss sky130_fd_pr__res_high_po w=2.85 l=27.285 $ segment of xrs1
xrs3 source_2 source_3 vss sky130_fd_pr__res_high_po w=2.85 l=27.285 $ segment of xrs1
xrs4 source_3 source_4 vss sky130_fd_pr__res_high_po w=2.85 l=27.285 $ segment of xrs1
xrs5 source_4 source_5 vss sky130_fd_pr__res_high_po w=2.85 l=27.285 $ segment of xrs1
xrs6 source_5 vss vss sky130_fd_pr__res_high_po w=2.85 l=27.285 $ segment of xrs1
xm5 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ pmos unit into the nmos reference, four fingers
xm6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nmos, 10 ua sets vbn

* start-up
xms1 sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 0.3 ua
xms2 sense vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nmos, holds sense low while bias runs
xms3 vbp sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up pull on vbp, 2 um for the larger pmos gates

* supply sense
xmv1 level vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long pmos, conducts above |vtp|
xrv1 level level_1 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ about 560 kohm, trips near 1.45 v at tt, twenty segments shortened for their heads to equal one of l = 600
xrv2 level_1 level_2 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv3 level_2 level_3 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv4 level_3 level_4 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv5 level_4 level_5 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv6 level_5 level_6 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv7 level_6 level_7 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv8 level_7 level_8 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv9 level_8 level_9 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv10 level_9 level_10 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv11 level_10 level_11 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv12 level_11 level_12 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv13 level_12 level_13 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv14 level_13 level_14 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv15 level_14 level_15 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv16 level_15 level_16 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv17 level_16 level_17 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv18 level_17 level_18 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv19 level_18 level_19 vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1
xrv20 level_19 vss vss sky130_fd_pr__res_high_po w=0.35 l=29.08 $ segment of xrv1

* bias_ok = level and bias running
xmx1 ready vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 0.3 ua
xcx ready vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, holds ready at vdd on a fast ramp
xmx2 ready level both vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ supply above trip
xmx3 both vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bias current flowing
xmo1 bias_ok ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ output inverter
xmo2 bias_ok ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output inverter

.ends tp_bias
