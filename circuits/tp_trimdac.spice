.subckt tp_trimdac vdd vtrim t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31

* series resistor from the trim rail, 1.51 times the string, puts t31 0.398 of the way from vdd to vtrim
xseries0 vtrim s1 vdd sky130_fd_pr__res_high_po w=1.41 l=44.87 $ eight equal units, the same width as the string so the ratio tracks
xseries1 s1 s2 vdd sky130_fd_pr__res_high_po w=1.41 l=44.87 $ series unit
xseries2 s2 s3 vdd sky130_fd_pr__res_high_po w=1.41 l=44.87 $ series unit
xseries3 s3 s4 vdd sky130_fd_pr__res_high_po w=1.41 l=44.87 $ series unit
xseries4 s4 s5 vdd sky130_fd_pr__res_high_po w=1.41 l=44.87 $ series unit
xseries5 s5 s6 vdd sky130_fd_pr__res_high_po w=1.41 l=44.87 $ series unit
xseries6 s6 s7 vdd sky130_fd_pr__res_high_po w=1.41 l=44.87 $ series unit
xseries7 s7 t31 vdd sky130_fd_pr__res_high_po w=1.41 l=44.87 $ series unit

* string, t0 is vdd at the level above
* graded so that the body effect's square root gives steps from 0.30 to 0.50 mV at the comparator up
* to code 26, where the untrimmed offsets lie, and coarse steps above; the total length is unchanged
xsegment31 t31 t30 vdd sky130_fd_pr__res_high_po w=1.41 l=58.36 $ coarse step, the longest; string total 206.15 um as before, so t31 stays
xsegment30 t30 t29 vdd sky130_fd_pr__res_high_po w=1.41 l=43.93 $ coarse step towards full range
xsegment29 t29 t28 vdd sky130_fd_pr__res_high_po w=1.41 l=32.17 $ coarse step towards full range
xsegment28 t28 t27 vdd sky130_fd_pr__res_high_po w=1.41 l=21.80 $ coarse step towards full range
xsegment27 t27 t26 vdd sky130_fd_pr__res_high_po w=1.41 l=13.30 $ coarse step towards full range
xsegment26 t26 t25 vdd sky130_fd_pr__res_high_po w=1.41 l=2.38 $ fine step, the last
xsegment25 t25 t24 vdd sky130_fd_pr__res_high_po w=1.41 l=2.29 $ fine step, head resistance included
xsegment24 t24 t23 vdd sky130_fd_pr__res_high_po w=1.41 l=2.20 $ fine step, head resistance included
xsegment23 t23 t22 vdd sky130_fd_pr__res_high_po w=1.41 l=2.11 $ fine step, head resistance included
xsegment22 t22 t21 vdd sky130_fd_pr__res_high_po w=1.41 l=2.02 $ fine step, head resistance included
xsegment21 t21 t20 vdd sky130_fd_pr__res_high_po w=1.41 l=1.94 $ fine step, head resistance included
xsegment20 t20 t19 vdd sky130_fd_pr__res_high_po w=1.41 l=1.86 $ fine step, head resistance included
xsegment19 t19 t18 vdd sky130_fd_pr__res_high_po w=1.41 l=1.77 $ fine step, head resistance included
xsegment18 t18 t17 vdd sky130_fd_pr__res_high_po w=1.41 l=1.70 $ fine step, head resistance included
xsegment17 t17 t16 vdd sky130_fd_pr__res_high_po w=1.41 l=1.62 $ fine step, head resistance included
xsegment16 t16 t15 vdd sky130_fd_pr__res_high_po w=1.41 l=1.55 $ fine step, head resistance included
xsegment15 t15 t14 vdd sky130_fd_pr__res_high_po w=1.41 l=1.47 $ fine step, head resistance included
xsegment14 t14 t13 vdd sky130_fd_pr__res_high_po w=1.41 l=1.40 $ fine step, head resistance included
xsegment13 t13 t12 vdd sky130_fd_pr__res_high_po w=1.41 l=1.33 $ fine step, head resistance included
xsegment12 t12 t11 vdd sky130_fd_pr__res_high_po w=1.41 l=1.26 $ fine step, head resistance included
xsegment11 t11 t10 vdd sky130_fd_pr__res_high_po w=1.41 l=1.19 $ fine step, head resistance included
xsegment10 t10 t9 vdd sky130_fd_pr__res_high_po w=1.41 l=1.13 $ fine step, head resistance included
xsegment9 t9 t8 vdd sky130_fd_pr__res_high_po w=1.41 l=1.06 $ fine step, head resistance included
xsegment8 t8 t7 vdd sky130_fd_pr__res_high_po w=1.41 l=1.00 $ fine step, head resistance included
xsegment7 t7 t6 vdd sky130_fd_pr__res_high_po w=1.41 l=0.94 $ fine step, head resistance included
xsegment6 t6 t5 vdd sky130_fd_pr__res_high_po w=1.41 l=0.88 $ fine step, head resistance included
xsegment5 t5 t4 vdd sky130_fd_pr__res_high_po w=1.41 l=0.82 $ fine step, head resistance included
xsegment4 t4 t3 vdd sky130_fd_pr__res_high_po w=1.41 l=0.76 $ fine step, head resistance included
xsegment3 t3 t2 vdd sky130_fd_pr__res_high_po w=1.41 l=0.70 $ fine step, head resistance included
xsegment2 t2 t1 vdd sky130_fd_pr__res_high_po w=1.41 l=0.64 $ fine step, head resistance included
xsegment1 t1 t0 vdd sky130_fd_pr__res_high_po w=1.41 l=0.57 $ fine step, the first, about 4.4 mV of boost
.ends tp_trimdac
