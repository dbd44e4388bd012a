* one channel for the characterisation curves, its threshold and code pins driven by the bench

* conditions 0 is the test condition (1.8 v, 27 c, 3.3 v) and 1 the corner
* the devices and their order are the trim bench's, so a seed draws the same die there
.param conditions=0

* supplies
vsupply supply 0 {conditions > 0.5 ? vdd : 1.8}
rsupply supply vdd 10
vtrimsupply trimsupply 0 {conditions > 0.5 ? vtrim : 3.3}
rtrimsupply trimsupply vtrim 10
vmid mid 0 {conditions > 0.5 ? vdd/2 : 0.9}
rmid mid vcm 100

* threshold
* vref = vcm - u, from the bench's vramp between vcm and vref_pin
rvref vref_pin vref 100

* code pins
* the bench's sources vfuse_sel and vfuse_b4 to vfuse_b0 drive them
vfuse_trim fuse_trim 0 0
rfuse_trim fuse_trim trim 1
rfuse_sel fuse_sel sel 1
rfuse_b4 fuse_b4 b4 1
rfuse_b3 fuse_b3 b3 1
rfuse_b2 fuse_b2 b2 1
rfuse_b1 fuse_b1 b1 1
rfuse_b0 fuse_b0 b0 1

* quiet sensor
vgenerator generator 0 0 ac 1
rgenerator generator drive 50
xsensor drive in fpw_sensor

xchannel vdd 0 vtrim vcm quiet vref in out trim sel b4 b3 b2 b1 b0 tp_channel
xload out vdd timer_input
