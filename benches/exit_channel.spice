* one channel that enters trim mode and leaves it, with its sensor's tone on or off

.param exit_at=15u
.param generator=0 phase=0 motion=0 drive=0 port=0 current=0 inductor=0

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 10
vtrimsupply trimsupply 0 {vtrim}
rtrimsupply trimsupply vtrim 10
vmid mid 0 {vdd/2}
rmid mid vcm 100

* trim pin, high from 1 us to the exit, and code 0
vtrim_pin trim_source 0 pwl(0 0 1u 0 1.001u {vdd} {exit_at} {vdd} {exit_at+1n} 0)
rtrim_pin trim_source trim 1k
rsel sel 0 1k
rb4 b4 0 1k
rb3 b3 0 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k

* tone
vgenerator generator 0 dc 0 sin(0 {generator} 1meg 0 0 {phase}) ac 1
rgenerator generator drive 50
xsensor drive in fpw_sensor vmotion={motion} vdrive={drive} vport={port} current={current} vinductor={inductor}

* vref tied to the filtered mid-rail, as in the application
xchannel vdd 0 vtrim vcm quiet quiet in out trim sel b4 b3 b2 b1 b0 tp_channel
xload out vdd timer_input
