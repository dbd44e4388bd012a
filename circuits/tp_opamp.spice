.subckt tp_opamp vdd vss inp inn out vbn vbp
* the tail mirrors a local diode fed from vbp by pmos units matched to the bias, and the sink mirrors vbn

* tail reference
xreference reference vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=4 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ two pmos units of the bias, 20 ua
xdiode reference reference vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 diode at the tail's current density

* input stage
* each input device is split in two along its length, and the miller current enters at the split, a low
* impedance node on the ground side. the output stage's gate is then left to follow vdd through the mirror,
* which a miller capacitor on it would hold, so vdd ripple at the tone no longer reaches the output.
xtail tail reference vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four diodes, about 80 ua tail
xin1_source split1 inp tail vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ input pair, 48/2 split 1.5 to 0.5 for a low split impedance
xin1_drain stage1 inp split1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ upper half, carries the miller current to stage1
xin2_source split2 inn tail vss sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ input pair, split as its twin
xin2_drain mirror inn split2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ upper half, as its twin
xload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror load, 64 um2, dominated the offset at 8 um2
xload2 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ mirror load, 64 um2, dominated the offset at 8 um2

* output stage
xdrive out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=1 nf=1 ad=30.16 as=30.16 pd=208.58 ps=208.58 $ wider than the 80 that balances the sink's 200 ua, for 1.9 db more of vdd rejection; costs 0.22 mv of systematic offset at tt, common to both channels
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twenty units, 200 ua drives the 4 kohm filter load

* compensation into the split
xrz split1 zero vss sky130_fd_pr__res_high_po w=1.41 l=2 $ small series resistor; a larger one leaves the loop unstable
xcc zero out sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pf, 58 deg margin in the filter and 50 deg as the follower at fast_hot, as drawn

.ends tp_opamp
