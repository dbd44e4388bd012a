* two channels on shared supplies and a shared vcm, each fed by its own sensor

* conditions 0 is the test condition (1.8 v, 27 c, 3.3 v) and 1 the corner
.param conditions=1 from_logic=0
.param sel_sensing=0 code_sensing=0 sel_reference=0 code_reference=0
.param generator_sensing=0 phase_sensing=0 generator_reference=0 phase_reference=0
.param motion_sensing=0 drive_sensing=0 port_sensing=0 current_sensing=0 inductor_sensing=0
.param motion_reference=0 drive_reference=0 port_reference=0 current_reference=0 inductor_reference=0
.param start_at=0.5u vref_shift=0 mid_ohm=100 clock_period=100n
* ripple at the tones' frequency, in volts peak, with its phase in degrees from the tones' time origin
.param ripple_vcm=0 ripple_vdd=0 ripple_phase=0

* supplies
vsupply supply 0 dc {conditions > 0.5 ? vdd : 1.8} sin({conditions > 0.5 ? vdd : 1.8} {ripple_vdd} 1meg 0 0 {ripple_phase})
rsupply supply vdd 10
vtrimsupply trimsupply 0 {conditions > 0.5 ? vtrim : 3.3}
rtrimsupply trimsupply vtrim 10
vmid mid 0 dc {conditions > 0.5 ? vdd/2 : 0.9} sin({conditions > 0.5 ? vdd/2 : 0.9} {ripple_vcm} 1meg 0 0 {ripple_phase})
rmid mid vcm {mid_ohm}
* each vref is tied to its channel's filtered mid-rail, as in the application, and shifted from it
vshift_sensing vref_sensing quiet_sensing {vref_shift}
vshift_reference vref_reference quiet_reference {-vref_shift}

* clock, reset and start
* without the logic the clock stops after its first edge, since its edges only cost time steps
vclock clock 0 pulse(0 {conditions > 0.5 ? vdd : 1.8} {clock_period/2} 1n 1n {clock_period/2-1n} {from_logic > 0.5 ? clock_period : 1})
* reset for two clocks and start for five
vreset reset 0 pwl(0 0 {2*clock_period} 0 {2*clock_period+1n} {conditions > 0.5 ? vdd : 1.8})
vstart start 0 pwl(0 0 {start_at} 0 {start_at+1n} {conditions > 0.5 ? vdd : 1.8} {start_at+5*clock_period} {conditions > 0.5 ? vdd : 1.8}
+ {start_at+5*clock_period+1n} 0)

* code pins
* the fuse sources hold the pins at a given code, and give way to the logic where a deck includes it
.param fuse_drive={from_logic > 0.5 ? 1e9 : 1}
vfuse_trim_sensing fuse_trim_sensing 0 0
rfuse_trim_sensing fuse_trim_sensing trim_sensing {fuse_drive}
vfuse_sel_sensing fuse_sel_sensing 0 {sel_sensing*vdd}
rfuse_sel_sensing fuse_sel_sensing sel_sensing {fuse_drive}
vfuse_b4_sensing fuse_b4_sensing 0 {(floor(code_sensing/16)%2)*vdd}
rfuse_b4_sensing fuse_b4_sensing b4_sensing {fuse_drive}
vfuse_b3_sensing fuse_b3_sensing 0 {(floor(code_sensing/8)%2)*vdd}
rfuse_b3_sensing fuse_b3_sensing b3_sensing {fuse_drive}
vfuse_b2_sensing fuse_b2_sensing 0 {(floor(code_sensing/4)%2)*vdd}
rfuse_b2_sensing fuse_b2_sensing b2_sensing {fuse_drive}
vfuse_b1_sensing fuse_b1_sensing 0 {(floor(code_sensing/2)%2)*vdd}
rfuse_b1_sensing fuse_b1_sensing b1_sensing {fuse_drive}
vfuse_b0_sensing fuse_b0_sensing 0 {(code_sensing%2)*vdd}
rfuse_b0_sensing fuse_b0_sensing b0_sensing {fuse_drive}
vfuse_trim_reference fuse_trim_reference 0 0
rfuse_trim_reference fuse_trim_reference trim_reference {fuse_drive}
vfuse_sel_reference fuse_sel_reference 0 {sel_reference*vdd}
rfuse_sel_reference fuse_sel_reference sel_reference {fuse_drive}
vfuse_b4_reference fuse_b4_reference 0 {(floor(code_reference/16)%2)*vdd}
rfuse_b4_reference fuse_b4_reference b4_reference {fuse_drive}
vfuse_b3_reference fuse_b3_reference 0 {(floor(code_reference/8)%2)*vdd}
rfuse_b3_reference fuse_b3_reference b3_reference {fuse_drive}
vfuse_b2_reference fuse_b2_reference 0 {(floor(code_reference/4)%2)*vdd}
rfuse_b2_reference fuse_b2_reference b2_reference {fuse_drive}
vfuse_b1_reference fuse_b1_reference 0 {(floor(code_reference/2)%2)*vdd}
rfuse_b1_reference fuse_b1_reference b1_reference {fuse_drive}
vfuse_b0_reference fuse_b0_reference 0 {(code_reference%2)*vdd}
rfuse_b0_reference fuse_b0_reference b0_reference {fuse_drive}

* tones
vgenerator_sensing generator_sensing 0 dc 0 sin(0 {generator_sensing} 1meg 0 0 {phase_sensing}) ac 1
rgenerator_sensing generator_sensing drive_sensing 50
xsensor_sensing drive_sensing in_sensing fpw_sensor vmotion={motion_sensing} vdrive={drive_sensing}
+ vport={port_sensing} current={current_sensing} vinductor={inductor_sensing}
vgenerator_reference generator_reference 0 dc 0 sin(0 {generator_reference} 1meg 0 0 {phase_reference}) ac 1
rgenerator_reference generator_reference drive_reference 50
xsensor_reference drive_reference in_reference fpw_sensor vmotion={motion_reference} vdrive={drive_reference}
+ vport={port_reference} current={current_reference} vinductor={inductor_reference}

* channels
xsensing vdd 0 vtrim vcm quiet_sensing vref_sensing in_sensing out_sensing trim_sensing sel_sensing
+ b4_sensing b3_sensing b2_sensing b1_sensing b0_sensing tp_channel
xreference vdd 0 vtrim vcm quiet_reference vref_reference in_reference out_reference trim_reference sel_reference
+ b4_reference b3_reference b2_reference b1_reference b0_reference tp_channel
xload_sensing out_sensing vdd timer_input
xload_reference out_reference vdd timer_input
