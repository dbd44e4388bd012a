.subckt tp_bias vdd vss vbn vbp bias_ok

* beta multiplier
* long core devices with k = 16 put about 0.19 v on the resistor and have the area to match, so that the
* current follows their mismatch little. vbn comes from a unit diode fed by a pmos unit.
xm1 core core vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long diode, 64 um2 for matching
xm2 vbp core source vss sky130_fd_pr__nfet_01v8 w=128 l=8 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ sixteen units, k = 16 for the resistor voltage
xm3 core vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ pmos unit, l = 4 in strong inversion for matching, wide for headroom at ss
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ pmos unit, 10 ua sets vbp
xrs source vss vss sky130_fd_pr__res_high_po w=2.85 l=170 $ sets 10 ua with k = 16
xm5 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ pmos unit into the nmos reference
xm6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nmos, 10 ua sets vbn

* start-up
xms1 sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 0.3 ua
xms2 sense vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit nmos, holds sense low while bias runs
xms3 vbp sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up pull on vbp, 2 um for the larger pmos gates

* supply sense
xmv1 level vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long pmos, conducts above |vtp|
xrv level vss vss sky130_fd_pr__res_high_po w=0.35 l=600 $ about 560 kohm, trips near 1.45 v at tt

* bias_ok = level and bias running
xmx1 ready vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 0.3 ua
xcx ready vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, holds ready at vdd on a fast ramp
xmx2 ready level both vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ supply above trip
xmx3 both vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bias current flowing
xmo1 bias_ok ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ output inverter
xmo2 bias_ok ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output inverter

* wire estimates
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_bias_ok bias_ok vss 10f

.ends tp_bias
