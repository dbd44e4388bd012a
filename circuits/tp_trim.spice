.subckt tp_trim vdd vss vtrim bias_ok sel b4 b3 b2 b1 b0 wella wellb

* dac string and tree
xdac vdd vtrim vdd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 tp_trimdac
xtree vdd vtrim vdd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ q5 q4 q3 q2 q1 q0 qb5 qb4 qb3 qb2 qb1 qb0 wella wellb tp_switchtree

* level shifters
xshift5 vdd vss vtrim sel hold q5 qb5 tp_levelshift
xshift4 vdd vss vtrim b4 hold q4 qb4 tp_levelshift
xshift3 vdd vss vtrim b3 hold q3 qb3 tp_levelshift
xshift2 vdd vss vtrim b2 hold q2 qb2 tp_levelshift
xshift1 vdd vss vtrim b1 hold q1 qb1 tp_levelshift
xshift0 vdd vss vtrim b0 hold q0 qb0 tp_levelshift

* hold until the bias runs
* a ratioed stage on the trim rail, so that hold is high whenever vdd or the bias is down, vtrim alone
* being enough to clamp the shifters. it draws about 1 uA from vtrim while the bias runs.
xhold_up hold vss vtrim vtrim sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, about 1 uA
xhold_down hold bias_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a core-level gate overrides the pull-up tenfold

* well capacitors
* each code step kicks the selected well towards vdd through the tree's gate capacitance, and on well b
* that lowers the trip. with the tree's own 1 pf the kick was worth about four fine steps.
xwellcap_a wella vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pf, about 4 pf on the well in all
xwellcap_b wellb vdd sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ as well a
.ends tp_trim
