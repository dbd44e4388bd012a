.subckt tp_inputsw vdd vss in vcm trim x gate

* trim inverter
xinvp trimb trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter
xinvn trimb trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small logic inverter

* close delay
* on leaving trim mode the series switch stays open until the filter's node a has discharged from vcm
* through r2, because closing onto the charged node kicks the sensor's motional branch. the delay follows
* the filter's settling over the corners (3.6 us at fast_hot, 6.3 us at slow_cold), and trim entry
* resets it at once.
xdelay_up ramp trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 0.3 ua
xdelay_down ramp trim vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor within 10 ns
xdelay_c ramp vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 3.9 pf, 4.8 us to the inverter's threshold at typical
xheldp held ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter
xheldn held ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small logic inverter
xgatep gate held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter
xgaten gate held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small logic inverter

* series switch
xseries x gate in vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ r_on near 60 ohm, 93 ohm at w=10 when fast and hot

* dummy load
* while the series switch is open the sensor sees a load near the filter's input admittance at 1 mhz, so
* that its motional branch keeps close to the state it has in normal operation. unloaded, it settles to
* a different amplitude and phase and rings back for tens of us after the exit. the load hands over to
* the filter as the series switch closes; a slow hand-over leaves the sensor unloaded in between.
xdummy_switch in held dummy vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ as the series switch
xdummy_r dummy vss vss sky130_fd_pr__res_high_po w=5.73 l=208.3 $ 12 kohm with the switch, r1's width
xdummy_c dummy vss sky130_fd_pr__cap_mim_m3_1 w=56.8 l=56.8 $ 6.5 pf; with the resistor, the least worst mismatch over the filter's corners

* shunt to vcm in trim mode
* it closes only once the series switch has opened, so that vcm does not charge the sensor's port
xshunt_upper shunt_mid trimb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor of trimb and gate, series pull-ups doubled
xshunt_lower shunt gate shunt_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-up
xshunt_trimb shunt trimb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ nor pull-down
xshunt_gate shunt gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ nor pull-down
xshuntbp shuntb shunt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter
xshuntbn shuntb shunt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small logic inverter
xshuntn x shunt vcm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ carries the shunt at mid-rail, 7.7 kohm at w=4 when slow and cold
xshuntp x shuntb vcm vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ thick oxide, since x swings 150 mv below ground under a gate and well at vdd; helps only when fast

* wire estimates
cwire_x x vss 10f
cwire_dummy dummy vss 10f

.ends tp_inputsw
