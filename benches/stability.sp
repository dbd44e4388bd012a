tp_opamp loop gain inside the band-pass filter, tian probe at the op-amp output

.include ../circuits/tp_bias.spice
.include ../circuits/tp_opamp.spice
.include ../circuits/tp_inputsw.spice
.include ../circuits/tp_bpf.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 10
vcm_source cm_source 0 {vdd/2}
rcm cm_source vcm 100
xbias vdd 0 vbn vbp bias_ok tp_bias

* input at 0 v through the switch, normal mode
vtone tone 0 0
rgenerator tone in 50
vtrim trim 0 0
xswitch vdd 0 in vcm trim x tp_inputsw

* filter with the loop broken at the op-amp output
xnetwork 0 x out inn vdd tp_bpf_network
xamp vdd 0 vcm inn amp_out vbn vbp tp_opamp
vprobe amp_out out dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0
cload out 0 30f $ comparator input and wire

.control
set num_threads=1
save v(amp_out) i(vprobe)
op
ac dec 50 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 1g

* tian: ac1 has the voltage injection, ac2 the current injection
let voltage_run = ac1.v(amp_out)
let current_run = ac2.v(amp_out)
let tv = ac1.i(vprobe)
let ti = ac2.i(vprobe)
let loop = -1 / (1 - 1 / (2 * (tv * current_run - voltage_run * ti) + voltage_run + ti))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
settype decibel loop_db
meas ac unity_hz when loop_db=0 fall=last
meas ac phase_at_unity find loop_phase at=unity_hz
meas ac dc_loop_db find loop_db at=1e3
let phase_margin = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6
echo "unity_gain_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin"
rusage totalcputime
.endc

.end
