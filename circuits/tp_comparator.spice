.subckt tp_comparator vdd vss inp inn wella wellb vbn out

* bias with low tail overdrive
xmbias_in bias_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the 10 uA reference
xmbias_pd bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA mirror, long l for matching
xmbias_pm bias_l bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA mirror, long l for matching
xmbias_nd bias_l bias_l vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.25 ua/sq so the tails saturate at 0.15 v

* preamplifier
xmpre_tail pre_tail bias_l vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 100 uA at the bias density
xmpre_inp pre_n inp pre_tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ pair w*l = 40 um2 for 0.75 mV sigma
xmpre_inn pre_p inn pre_tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ pair w*l = 40 um2 for 0.75 mV sigma
xrpre_n1 pre_cm load_n vss sky130_fd_pr__res_high_po w=1.41 l=12.14 $ half of 6.0 kohm, gain 4.6 sets the trim range
xrpre_n2 load_n pre_n vss sky130_fd_pr__res_high_po w=1.41 l=12.14 $ halves interdigitated with rpre_p, same total with both heads
xrpre_p1 pre_cm load_p vss sky130_fd_pr__res_high_po w=1.41 l=12.14 $ half of 6.0 kohm, gain 4.6 sets the trim range
xrpre_p2 load_p pre_p vss sky130_fd_pr__res_high_po w=1.41 l=12.14 $ halves interdigitated with rpre_n, same total with both heads
xrpre_cm vdd pre_cm vss sky130_fd_pr__res_high_po w=1.41 l=20 $ 4.8 kohm, output common mode 1.07 v
xcpre_n pre_n pre_p sky130_fd_pr__cap_mim_m3_1 w=11.98 l=11.98 $ half of the 580 ff band across the outputs, 11.98 keeps the pair within 1% of it at every cap corner
xcpre_p pre_p pre_n sky130_fd_pr__cap_mim_m3_1 w=11.98 l=11.98 $ anti-parallel twin, so each output carries one bottom plate

* decision stage
xmdec_tail dec_tail bias_l vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 46 uA, the boosted diode limits it
xmdec_a dec_a pre_p dec_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ w*l = 12 um2, 0.3 mV sigma at the input
xmdec_b dec_b pre_n dec_tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ w*l = 12 um2, 0.3 mV sigma at the input
xmload_da dec_a dec_a vdd wella sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ l 0.15 keeps vsg near 1.05 v at full tail, boosted
xmload_ca dec_a dec_b vdd wella sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ equal to the diode, no fold at any corner
xmload_db dec_b dec_b vdd wellb sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ l 0.15 keeps vsg near 1.05 v at full tail, boosted
xmload_cb dec_b dec_a vdd wellb sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ equal to the diode, no fold at any corner

* buffer to cmos levels
xmbuf_pa buf dec_a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of the diode current
xmbuf_pb buf_m dec_b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of the diode current
xmbuf_nd buf_m buf_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input
xmbuf_nm buf buf_m vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, trips at balanced currents
xminv1_n out_b buf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on the buffer node
xminv1_p out_b buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the buffer node
xminv2_n out out_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives an hd inverter and 20 fF
xminv2_p out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives an hd inverter and 20 fF

* hysteresis from the output
* the output steers a small current into one preamp load, so the hysteresis is that
* current over the preamp transconductance and does not hang on the decision loads' gds.
xmhyst_tail hyst_tail bias_l vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 0.94 uA, 1.9 mV of hysteresis at tt
xmhyst_n pre_n out hyst_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, small load on out
xmhyst_p pre_p out_b hyst_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch, small load on out_b

.ends tp_comparator
