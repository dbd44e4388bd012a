* the stability bench breaks the loop between the op-amp and this network
.subckt tp_bpf_network vss in out inn

* r1, 10.41 kohm as two strings of two
xr1a in r1_mid_a vss sky130_fd_pr__res_high_po w=5.73 l=181.74 $ r1 segment, 1040 um2 each
xr1b r1_mid_a a vss sky130_fd_pr__res_high_po w=5.73 l=181.74 $ r1 segment
xr1c in r1_mid_b vss sky130_fd_pr__res_high_po w=5.73 l=181.74 $ r1 segment
xr1d r1_mid_b a vss sky130_fd_pr__res_high_po w=5.73 l=181.74 $ r1 segment

* r2 to vss, 6.23 kohm as two in parallel
xr2a a vss vss sky130_fd_pr__res_high_po w=5.73 l=218.33 $ r2 half, 1250 um2
xr2b a vss vss sky130_fd_pr__res_high_po w=5.73 l=218.33 $ r2 half, 1250 um2

* r3, 62.25 kohm in four segments
xr3a out r3_1 vss sky130_fd_pr__res_high_po w=2.85 l=135.30 $ r3 segment, 1540 um2 in all
xr3b r3_1 r3_2 vss sky130_fd_pr__res_high_po w=2.85 l=135.30 $ r3 segment
xr3c r3_2 r3_3 vss sky130_fd_pr__res_high_po w=2.85 l=135.30 $ r3 segment
xr3d r3_3 inn vss sky130_fd_pr__res_high_po w=2.85 l=135.30 $ r3 segment

* capacitors, 10 pf each
xc1 a out sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ c1, 10 pf keeps the resistor noise low
xc2 a inn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ c2, equal to c1

* wire estimates
cwire_a a vss 20f
cwire_inn inn vss 10f

.ends tp_bpf_network

.subckt tp_bpf vdd vss vcm in out vbn vbp
xnetwork vss in out inn tp_bpf_network
xamp vdd vss vcm inn out vbn vbp tp_opamp
.ends tp_bpf
