* one channel held below its rising trip, with small-signal sources on the tone, vcm, vdd and vtrim
* the codes and the threshold are set by alter, so that one operating point carries on to the next
.param mid_ohm=100

* supplies
vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 10
vtrimsupply trimsupply 0 dc {vtrim} ac 0
rtrimsupply trimsupply vtrim 10
vmid mid 0 dc {vdd/2} ac 0
rmid mid vcm {mid_ohm}

* threshold
* vref = quiet - u, tied to the filtered mid-rail as in the application
vthreshold quiet vref dc 0 pwl(0 0 1 0)

* code pins, trim low
vtrim_pin trim 0 0
vsel sel 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* quiet sensor
vgenerator generator 0 dc 0 ac 0
rgenerator generator drive 50
xsensor drive in fpw_sensor

xchannel vdd 0 vtrim vcm quiet vref in out trim sel b4 b3 b2 b1 b0 tp_channel
xload out vdd timer_input
