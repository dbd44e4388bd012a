* one channel with its thresholds ramped through vref

* conditions 0 is the test condition (1.8 v, 27 c, 3.3 v) and 1 the corner
.param conditions=0 from_logic=0
.param held_sel=0 held_code=0

* supplies
vsupply supply 0 {conditions > 0.5 ? vdd : 1.8}
rsupply supply vdd 10
vtrimsupply trimsupply 0 {conditions > 0.5 ? vtrim : 3.3}
rtrimsupply trimsupply vtrim 10
vmid mid 0 {conditions > 0.5 ? vdd/2 : 0.9}
rmid mid vcm 100

* threshold
* vref = vcm - u, and the output rises where u passes the channel's rising trip, op-amp offset included.
* four slots, each from a low output: code 0, a/31, b/31 and the held code. u stays 0 while the logic runs.
* u starts low, so that the operating point under the gain's .ac has the comparator latched low rather than
* balanced, where its input loads the filter
* code 0 and the held code ramp at 3 uv/ns, the range ends at 10 uv/ns
vramp vcm vref_pin pwl(0 {-0.1*(1-from_logic)} 1u {-0.1*(1-from_logic)} 1.001u {-12m*(1-from_logic)}
+ 9u {12m*(1-from_logic)} 9.001u {-0.1*(1-from_logic)} 9.5u {-0.1*(1-from_logic)} 9.501u {-70m*(1-from_logic)} 16u {-5m*(1-from_logic)}
+ 16.001u {-0.1*(1-from_logic)} 16.5u {-0.1*(1-from_logic)} 16.501u {5m*(1-from_logic)} 23u {70m*(1-from_logic)}
+ 23.001u {-0.1*(1-from_logic)} 23.5u {-0.1*(1-from_logic)} 23.501u {-8m*(1-from_logic)} 28.833u {8m*(1-from_logic)})
rvref vref_pin vref 100

* code pins
* the fuse sources step through the four slots' codes, and give way to the logic where a deck includes it
.param fuse_drive={from_logic > 0.5 ? 1e9 : 1}
vfuse_trim fuse_trim 0 0
rfuse_trim fuse_trim trim {fuse_drive}
vfuse_sel fuse_sel 0 pwl(0 0 16u 0 16.001u {vdd} 23u {vdd} 23.001u {held_sel*vdd})
rfuse_sel fuse_sel sel {fuse_drive}
vfuse_b4 fuse_b4 0 pwl(0 0 9u 0 9.001u {vdd} 23u {vdd} 23.001u {(floor(held_code/16)%2)*vdd})
rfuse_b4 fuse_b4 b4 {fuse_drive}
vfuse_b3 fuse_b3 0 pwl(0 0 9u 0 9.001u {vdd} 23u {vdd} 23.001u {(floor(held_code/8)%2)*vdd})
rfuse_b3 fuse_b3 b3 {fuse_drive}
vfuse_b2 fuse_b2 0 pwl(0 0 9u 0 9.001u {vdd} 23u {vdd} 23.001u {(floor(held_code/4)%2)*vdd})
rfuse_b2 fuse_b2 b2 {fuse_drive}
vfuse_b1 fuse_b1 0 pwl(0 0 9u 0 9.001u {vdd} 23u {vdd} 23.001u {(floor(held_code/2)%2)*vdd})
rfuse_b1 fuse_b1 b1 {fuse_drive}
vfuse_b0 fuse_b0 0 pwl(0 0 9u 0 9.001u {vdd} 23u {vdd} 23.001u {(held_code%2)*vdd})
rfuse_b0 fuse_b0 b0 {fuse_drive}

* clock, reset and start
* without the logic the clock stops after its first edge, since its edges only cost time steps
vclock clock 0 pulse(0 {conditions > 0.5 ? vdd : 1.8} 50n 1n 1n 49n {from_logic > 0.5 ? 100n : 1})
vreset reset 0 pwl(0 0 0.2u 0 0.201u {conditions > 0.5 ? vdd : 1.8})
vstart start 0 pwl(0 0 1u 0 1.001u {conditions > 0.5 ? vdd : 1.8} 1.5u {conditions > 0.5 ? vdd : 1.8} 1.501u 0)

* quiet sensor
vgenerator generator 0 0 ac 1
rgenerator generator drive 50
xsensor drive in fpw_sensor

xchannel vdd 0 vtrim vcm quiet vref in out trim sel b4 b3 b2 b1 b0 tp_channel
xload out vdd timer_input
