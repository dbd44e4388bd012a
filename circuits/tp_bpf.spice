* the stability bench breaks the loop between the op-amp and this network
.subckt tp_bpf_network vss vcm quiet in out inn trim normal

* r1, 10.41 kohm as two strings of two
xr1a in r1_mid_a vss sky130_fd_pr__res_high_po w=5.73 l=181.74 $ r1 segment, 1040 um2 each
xr1b r1_mid_a a vss sky130_fd_pr__res_high_po w=5.73 l=181.74 $ r1 segment
xr1c in r1_mid_b vss sky130_fd_pr__res_high_po w=5.73 l=181.74 $ r1 segment
xr1d r1_mid_b a vss sky130_fd_pr__res_high_po w=5.73 l=181.74 $ r1 segment

* r2 to vss, 6.23 kohm with its return switch, as two in parallel
xr2a a r2_return vss sky130_fd_pr__res_high_po w=5.73 l=217.51 $ r2 half, 1250 um2, 48 ohm short for the switch
xr2b a r2_return vss sky130_fd_pr__res_high_po w=5.73 l=217.51 $ r2 half, 1250 um2, 48 ohm short for the switch

* r2 return
* opened in trim mode, so that once a has charged to vcm the shorted input draws no current from the
* shared mid-rail; the filter's output level does not depend on a
xr2_switch r2_return normal vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ about 25 ohm in series with r2, 0.4 % of it

* r3, 62.25 kohm in four segments
xr3a out r3_1 vss sky130_fd_pr__res_high_po w=2.85 l=135.30 $ r3 segment, 1540 um2 in all
xr3b r3_1 r3_2 vss sky130_fd_pr__res_high_po w=2.85 l=135.30 $ r3 segment
xr3c r3_2 r3_3 vss sky130_fd_pr__res_high_po w=2.85 l=135.30 $ r3 segment
xr3d r3_3 inn vss sky130_fd_pr__res_high_po w=2.85 l=135.30 $ r3 segment

* capacitors, 10 pf each
xc1 a out sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ c1, 10 pf keeps the resistor noise low
xc2 a inn sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ c2, equal to c1

* quiet mid-rail
* r1 and r2 return to ground, so vcm's ripple at the op-amp's input reaches the output with the filter's
* noise gain, near 9 at 1 mhz, while the signal sees 3. the op-amp's input and, through the channel's vref,
* the comparator's reference therefore sit on vcm through a 16 khz low-pass, which draws no dc current.
xquiet_r1 vcm quiet_1 vss sky130_fd_pr__res_high_po w=0.35 l=285 $ quarter of 1.07 mohm, 30 db at 1 mhz with the capacitor
xquiet_r2 quiet_1 quiet_2 vss sky130_fd_pr__res_high_po w=0.35 l=285 $ low-pass segment
xquiet_r3 quiet_2 quiet_3 vss sky130_fd_pr__res_high_po w=0.35 l=285 $ low-pass segment
xquiet_r4 quiet_3 quiet vss sky130_fd_pr__res_high_po w=0.35 l=285 $ low-pass segment
xquiet_c quiet vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pf, 10 us with the resistor

* low-pass bypass
* in trim mode quiet is tied to vcm, where the input is shorted, so that the search sees vcm's ripple on
* both inputs alike and finds quiet settled right after power-up. the pmos half of a gate would not conduct
* at mid-rail. the input's shunt stays on vcm, since its pmos sits in a well at vdd whose junctions would
* couple vdd's ripple into quiet.
xquiet_bypass vcm trim quiet vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ about 400 ohm at ss, -20 c, 4 ns with the capacitor

* wire estimates
cwire_a a vss 20f
cwire_inn inn vss 10f
cwire_quiet quiet vss 20f

.ends tp_bpf_network

.subckt tp_bpf vdd vss vcm quiet in out vbn vbp trim
xnetwork vss vcm quiet in out inn trim normal tp_bpf_network
xamp vdd vss quiet inn out vbn vbp tp_opamp

* r2 return switch drive
xnormalp normal trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter
xnormaln normal trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small logic inverter
.ends tp_bpf
