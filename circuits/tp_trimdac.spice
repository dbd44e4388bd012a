.subckt tp_trimdac vdd vtrim t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* series resistor from the trim rail, 1.53 times the string, puts t31 0.395 of the way from vdd to vtrim.
* its units are the string's mean segment length, so that heads and bodies share the string's proportions
* and the ratio does not follow the head's and body's different temperature coefficients.
xseries0 vtrim s1 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ 47 units of 6.73 um, 12.1 % of each in its head as in the string
xseries1 s1 s2 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries2 s2 s3 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries3 s3 s4 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries4 s4 s5 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries5 s5 s6 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries6 s6 s7 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries7 s7 s8 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries8 s8 s9 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries9 s9 s10 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries10 s10 s11 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries11 s11 s12 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries12 s12 s13 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries13 s13 s14 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries14 s14 s15 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries15 s15 s16 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries16 s16 s17 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries17 s17 s18 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries18 s18 s19 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries19 s19 s20 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries20 s20 s21 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries21 s21 s22 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries22 s22 s23 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries23 s23 s24 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries24 s24 s25 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries25 s25 s26 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries26 s26 s27 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries27 s27 s28 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries28 s28 s29 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries29 s29 s30 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries30 s30 s31 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries31 s31 s32 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries32 s32 s33 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries33 s33 s34 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries34 s34 s35 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries35 s35 s36 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries36 s36 s37 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries37 s37 s38 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries38 s38 s39 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries39 s39 s40 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries40 s40 s41 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries41 s41 s42 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries42 s42 s43 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries43 s43 s44 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries44 s44 s45 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries45 s45 s46 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit
xseries46 s46 t31 vdd sky130_fd_pr__res_high_po w=1.41 l=6.73 $ series unit

* string, t0 is vdd at the level above
* graded for even steps at the channel input at the test condition: to code 19 on the steepest die
* (fast_hot's, 0.36 mV), then to code 26 on the flattest (typical, 0.36 mV, 6.5 mV reached there), and five
* coarse steps to the fixed top. the body effect flattens as the well rises, so each segment is longer than
* the one below. the total length is unchanged, so t31 stays
xsegment31 t31 t30 vdd sky130_fd_pr__res_high_po w=1.41 l=19.29 $ coarse step, the longest; string total 206.15 um as before, so t31 stays
xsegment30 t30 t29 vdd sky130_fd_pr__res_high_po w=1.41 l=17.95 $ coarse step, beyond 6 mV on every die
xsegment29 t29 t28 vdd sky130_fd_pr__res_high_po w=1.41 l=17.00 $ coarse step, beyond 6 mV on every die
xsegment28 t28 t27 vdd sky130_fd_pr__res_high_po w=1.41 l=16.03 $ coarse step, beyond 6 mV on every die
xsegment27 t27 t26 vdd sky130_fd_pr__res_high_po w=1.41 l=15.07 $ coarse step, beyond 6 mV on every die
xsegment26 t26 t25 vdd sky130_fd_pr__res_high_po w=1.41 l=8.77 $ even step on the typical die, whose shift per volt is the least
xsegment25 t25 t24 vdd sky130_fd_pr__res_high_po w=1.41 l=8.21 $ even step on the typical die, whose shift per volt is the least
xsegment24 t24 t23 vdd sky130_fd_pr__res_high_po w=1.41 l=7.90 $ even step on the typical die, whose shift per volt is the least
xsegment23 t23 t22 vdd sky130_fd_pr__res_high_po w=1.41 l=7.66 $ even step on the typical die, whose shift per volt is the least
xsegment22 t22 t21 vdd sky130_fd_pr__res_high_po w=1.41 l=7.44 $ even step on the typical die, whose shift per volt is the least
xsegment21 t21 t20 vdd sky130_fd_pr__res_high_po w=1.41 l=7.21 $ even step on the typical die, whose shift per volt is the least
xsegment20 t20 t19 vdd sky130_fd_pr__res_high_po w=1.41 l=4.64 $ even step on the steepest die, the last it needs below 6 mV
xsegment19 t19 t18 vdd sky130_fd_pr__res_high_po w=1.41 l=4.31 $ even step on the steepest die, head resistance included
xsegment18 t18 t17 vdd sky130_fd_pr__res_high_po w=1.41 l=4.24 $ even step on the steepest die, head resistance included
xsegment17 t17 t16 vdd sky130_fd_pr__res_high_po w=1.41 l=4.17 $ even step on the steepest die, head resistance included
xsegment16 t16 t15 vdd sky130_fd_pr__res_high_po w=1.41 l=4.12 $ even step on the steepest die, head resistance included
xsegment15 t15 t14 vdd sky130_fd_pr__res_high_po w=1.41 l=4.02 $ even step on the steepest die, head resistance included
xsegment14 t14 t13 vdd sky130_fd_pr__res_high_po w=1.41 l=3.87 $ even step on the steepest die, head resistance included
xsegment13 t13 t12 vdd sky130_fd_pr__res_high_po w=1.41 l=3.81 $ even step on the steepest die, head resistance included
xsegment12 t12 t11 vdd sky130_fd_pr__res_high_po w=1.41 l=3.74 $ even step on the steepest die, head resistance included
xsegment11 t11 t10 vdd sky130_fd_pr__res_high_po w=1.41 l=3.66 $ even step on the steepest die, head resistance included
xsegment10 t10 t9 vdd sky130_fd_pr__res_high_po w=1.41 l=3.59 $ even step on the steepest die, head resistance included
xsegment9 t9 t8 vdd sky130_fd_pr__res_high_po w=1.41 l=3.52 $ even step on the steepest die, head resistance included
xsegment8 t8 t7 vdd sky130_fd_pr__res_high_po w=1.41 l=3.46 $ even step on the steepest die, head resistance included
xsegment7 t7 t6 vdd sky130_fd_pr__res_high_po w=1.41 l=3.39 $ even step on the steepest die, head resistance included
xsegment6 t6 t5 vdd sky130_fd_pr__res_high_po w=1.41 l=3.32 $ even step on the steepest die, head resistance included
xsegment5 t5 t4 vdd sky130_fd_pr__res_high_po w=1.41 l=3.27 $ even step on the steepest die, head resistance included
xsegment4 t4 t3 vdd sky130_fd_pr__res_high_po w=1.41 l=3.21 $ even step on the steepest die, head resistance included
xsegment3 t3 t2 vdd sky130_fd_pr__res_high_po w=1.41 l=3.14 $ even step on the steepest die, head resistance included
xsegment2 t2 t1 vdd sky130_fd_pr__res_high_po w=1.41 l=3.10 $ even step on the steepest die, head resistance included
xsegment1 t1 t0 vdd sky130_fd_pr__res_high_po w=1.41 l=3.04 $ even step on the steepest die, about 10.4 mV of boost
.ends tp_trimdac
