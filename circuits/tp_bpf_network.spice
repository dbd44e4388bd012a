* the stability bench breaks the loop between the op-amp and this network
.subckt tp_bpf_network vss vcm quiet in out inn trim normal

* r1, r2 and r3 are drawn as equal units of 2.07 kohm (5.73 by 35.255 um), in two rows with a common
* centre and a dummy at each row end, so that the filter's centre follows the sheet resistance and not
* its gradient. against the older sizes r1 is 0.18 % low, r2 0.20 % high and r3 0.20 % low, which the
* 5 : 3 : 30 ratio leaves. r3's units hold four times the older r3's area, and its capacitance to the
* substrate raises the filter's q from 2.06 to 2.23 and its centre by 1 % at tt.

* r1, 10.35 kohm as five units in series
xr1_1 in r1_1 vss sky130_fd_pr__res_high_po w=5.73 l=35.255 $ r1 unit, 202 um2
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr1_5 r1_4 a vss sky130_fd_pr__res_high_po w=5.73 l=35.255

* r2 to vss, 6.21 kohm as three units in series to its return switch
xr2_1 a r2_1 vss sky130_fd_pr__res_high_po w=5.73 l=35.255 $ r2 unit, the switch adds about 25 ohm
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr2_3 r2_2 r2_return vss sky130_fd_pr__res_high_po w=5.73 l=35.255

* r2 return
* opened in trim mode, so that once a has charged to vcm the shorted input draws no current from the
* shared mid-rail; the filter's output level does not depend on a
xr2_switch r2_return normal vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ about 25 ohm in series with r2, 0.4 % of it

* r3, 62.10 kohm as thirty units in series
xr3_1 out r3_1 vss sky130_fd_pr__res_high_po w=5.73 l=35.255 $ r3 unit
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_5 r3_4 r3_5 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_6 r3_5 r3_6 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_7 r3_6 r3_7 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_8 r3_7 r3_8 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_9 r3_8 r3_9 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_10 r3_9 r3_10 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_11 r3_10 r3_11 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_12 r3_11 r3_12 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_13 r3_12 r3_13 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_14 r3_13 r3_14 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_15 r3_14 r3_15 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_16 r3_15 r3_16 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_17 r3_16 r3_17 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_18 r3_17 r3_18 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_19 r3_18 r3_19 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_20 r3_19 r3_20 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_21 r3_20 r3_21 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_22 r3_21 r3_22 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_23 r3_22 r3_23 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_24 r3_23 r3_24 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_25 r3_24 r3_25 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_26 r3_25 r3_26 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_27 r3_26 r3_27 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_28 r3_27 r3_28 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_29 r3_28 r3_29 vss sky130_fd_pr__res_high_po w=5.73 l=35.255
xr3_30 r3_29 inn vss sky130_fd_pr__res_high_po w=5.73 l=35.255

* capacitors, 10 pf each as six units of 1.67 pf, top plate first. c1 and c2 are interleaved on one
* bottom plate at a, common-centroid in three rows with dummies above and below, so that their values
* follow the mim density and not its gradient; 30 um is the largest unit the kit's generator draws
xc1_1 out a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ c1 unit, 10 pf keeps the resistor noise low
xc1_2 out a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_3 out a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_4 out a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_5 out a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc1_6 out a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_1 inn a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ c2 unit, equal to c1
xc2_2 inn a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_3 inn a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_4 inn a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_5 inn a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2_6 inn a sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* quiet mid-rail
* r1 and r2 return to ground, so vcm's ripple at the op-amp's input reaches the output with the filter's
* noise gain, near 9 at 1 mhz, while the signal sees 3. the op-amp's input and, through the channel's vref,
* the comparator's reference therefore sit on vcm through a 14 khz low-pass, which draws no dc current.
xquiet_r1 vcm quiet_1 vss sky130_fd_pr__res_high_po w=0.35 l=94.4 $ twelfth of 1.14 mohm at tt, 30 db at 1 mhz with the capacitor
xquiet_r2 quiet_1 quiet_2 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r3 quiet_2 quiet_3 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r4 quiet_3 quiet_4 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r5 quiet_4 quiet_5 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r6 quiet_5 quiet_6 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r7 quiet_6 quiet_7 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r8 quiet_7 quiet_8 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r9 quiet_8 quiet_9 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r10 quiet_9 quiet_10 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r11 quiet_10 quiet_11 vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_r12 quiet_11 quiet vss sky130_fd_pr__res_high_po w=0.35 l=94.4
xquiet_c1 quiet vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 $ sixth of 10 pf, 11 us with the resistor; its units flank c1 and c2
xquiet_c2 quiet vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xquiet_c3 quiet vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xquiet_c4 quiet vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xquiet_c5 quiet vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xquiet_c6 quiet vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* low-pass bypass
* in trim mode quiet is tied to vcm, where the input is shorted, so that the search sees vcm's ripple on
* both inputs alike and finds quiet settled right after power-up. the pmos half of a gate would not conduct
* at mid-rail. the input's shunt stays on vcm, since its pmos sits in a well at vdd whose junctions would
* couple vdd's ripple into quiet.
xquiet_bypass vcm trim quiet vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ about 400 ohm at ss, -20 c, 4 ns with the capacitor

.ends tp_bpf_network
