* written by switchtree.py, which is the source to edit
.subckt tp_switchtree vdd vtrim t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0 wella wellb

* tree n-well on the higher rail
xwell_trim nwell vdd vtrim nwell sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on once vtrim passes vdd by a threshold
xwell_core nwell vtrim vdd nwell sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the well at vdd while vtrim is down

* level 0, bit 0
xl0_0 n0_0 q0 t0 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five in series stay under 30 kohm
xl0_1 n0_0 qb0 t1 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_2 n0_1 q0 t2 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_3 n0_1 qb0 t3 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_4 n0_2 q0 t4 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_5 n0_2 qb0 t5 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_6 n0_3 q0 t6 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_7 n0_3 qb0 t7 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_8 n0_4 q0 t8 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_9 n0_4 qb0 t9 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_10 n0_5 q0 t10 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_11 n0_5 qb0 t11 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_12 n0_6 q0 t12 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_13 n0_6 qb0 t13 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_14 n0_7 q0 t14 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_15 n0_7 qb0 t15 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_16 n0_8 q0 t16 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_17 n0_8 qb0 t17 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_18 n0_9 q0 t18 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_19 n0_9 qb0 t19 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_20 n0_10 q0 t20 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_21 n0_10 qb0 t21 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_22 n0_11 q0 t22 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_23 n0_11 qb0 t23 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_24 n0_12 q0 t24 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_25 n0_12 qb0 t25 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_26 n0_13 q0 t26 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_27 n0_13 qb0 t27 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_28 n0_14 q0 t28 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_29 n0_14 qb0 t29 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl0_30 n0_15 q0 t30 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl0_31 n0_15 qb0 t31 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch

* level 1, bit 1
xl1_0 n1_0 q1 n0_0 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five in series stay under 30 kohm
xl1_1 n1_0 qb1 n0_1 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl1_2 n1_1 q1 n0_2 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl1_3 n1_1 qb1 n0_3 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl1_4 n1_2 q1 n0_4 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl1_5 n1_2 qb1 n0_5 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl1_6 n1_3 q1 n0_6 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl1_7 n1_3 qb1 n0_7 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl1_8 n1_4 q1 n0_8 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl1_9 n1_4 qb1 n0_9 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl1_10 n1_5 q1 n0_10 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl1_11 n1_5 qb1 n0_11 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl1_12 n1_6 q1 n0_12 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl1_13 n1_6 qb1 n0_13 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl1_14 n1_7 q1 n0_14 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl1_15 n1_7 qb1 n0_15 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch

* level 2, bit 2
xl2_0 n2_0 q2 n1_0 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five in series stay under 30 kohm
xl2_1 n2_0 qb2 n1_1 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl2_2 n2_1 q2 n1_2 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl2_3 n2_1 qb2 n1_3 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl2_4 n2_2 q2 n1_4 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl2_5 n2_2 qb2 n1_5 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl2_6 n2_3 q2 n1_6 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl2_7 n2_3 qb2 n1_7 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch

* level 3, bit 3
xl3_0 n3_0 q3 n2_0 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five in series stay under 30 kohm
xl3_1 n3_0 qb3 n2_1 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch
xl3_2 n3_1 q3 n2_2 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ even branch
xl3_3 n3_1 qb3 n2_3 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch

* level 4, bit 4
xl4_0 tap q4 n3_0 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five in series stay under 30 kohm
xl4_1 tap qb4 n3_1 nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ odd branch

* well demux and vdd ties
xselect_a wella q5 tap nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sel low boosts well a
xselect_b wellb qb5 tap nwell sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sel high boosts well b
xtie_a wella qb5 vdd nwell sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the idle well at vdd
xtie_b wellb q5 vdd nwell sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the idle well at vdd
* well edges
* each well gets 1 pf, so that a code step reaches it in tens of ns and its edge cannot kick the comparator
* across its hysteresis, which latches a false high during the search
xslow_a wella vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, 25 kohm of tree gives 25 ns
xslow_b wellb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pf, as well a
.ends tp_switchtree
