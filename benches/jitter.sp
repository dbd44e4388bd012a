jitter: edge jitter at 20 mvpk estimated from .noise at the comparator's trip point

.include ../circuits/tp_channel.spice
.include ../circuits/tp_bpf.spice
.include sensor.spice

* ngspice has no periodic noise analysis, so this is an estimate from .noise at the operating point with the
* input at mid-rail and the comparator's inputs balanced. the noise is taken at the preamp's outputs, ahead of
* the decision stage's regeneration, referred to the comparator's input and integrated to pi/2 times the
* preamp's own -3 db bandwidth, so that the figure does not rest on how near the trip the point sits.
.param tone_ac=1 threshold_ac=0 amplitude=0.02

vsupply supply 0 {vdd}
rsupply supply vdd 10
vtrimsupply trimsupply 0 {vtrim}
rtrimsupply trimsupply vtrim 10
vmid mid 0 {vdd/2}
rmid mid vcm 100
* the threshold sits 3 mv above mid-rail, outside the hysteresis, so that the operating point has the output
* low rather than the metastable solution that balanced inputs also admit
vthreshold vref quiet dc 3m ac {threshold_ac}
vgenerator generator 0 dc 0 ac {tone_ac}
rgenerator generator drive 50
xsensor drive in fpw_sensor
rtrim trim 0 1k
rcode code 0 1k
xchannel vdd 0 vtrim vcm quiet vref in out trim code code code code code code tp_channel
xload out vdd timer_input

.control
set num_threads=1
set klu=0

* channel gain at the tone
ac lin 1 1meg 1meg
let gain = mag(v(xchannel.f))/mag(v(in))
set channel_gain = $&gain

* preamp bandwidth from the threshold input
alterparam tone_ac=0
alterparam threshold_ac=1
reset
ac dec 40 1k 10g
let preamp = mag(v(xchannel.xcomparator.pre_n) - v(xchannel.xcomparator.pre_p))
let corner_level = preamp[0]/sqrt(2)
meas ac preamp_3db when preamp=$&corner_level fall=1
let limit = 1.5708*preamp_3db
set noise_limit = $&limit

* noise at the preamp outputs referred to the threshold input, which is the comparator's input
noise v(xchannel.xcomparator.pre_n, xchannel.xcomparator.pre_p) vthreshold dec 40 1k $noise_limit
let input_uv = 1e6*inoise_total
set input_uv = $&input_uv

* the filter's share, at its output
noise v(xchannel.f) vgenerator dec 40 1k $noise_limit
let filter_uv = 1e6*onoise_total
set filter_uv = $&filter_uv

let deg_rms = 57.29578*$input_uv*1e-6/($channel_gain*0.02)
echo "channel_gain = $channel_gain"
echo "noise_limit_hz = $noise_limit"
echo "input_uv = $input_uv"
echo "filter_uv = $filter_uv"
echo "deg_rms = $&deg_rms"
rusage totalcputime
.endc
.end
