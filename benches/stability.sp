tp_opamp loop gain inside the band-pass filter and as the reference follower, tian probe at each output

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
xswitch vdd 0 in quiet trim x closed tp_inputsw

* filter with the loop broken at the op-amp output
xnetwork 0 vcm quiet x out inn trim vdd tp_bpf_network
xamp vdd 0 quiet inn amp_out vbn vbp tp_opamp
vprobe amp_out out dc 0 ac 0
iprobe 0 amp_out dc 0 ac 0
cload out 0 30f $ comparator input and wire

* reference follower with its loop broken at its output, loaded by its damping and the comparator's threshold input
* the comparator's other input sits 3 mv above, so that its output is low
xfollower vdd 0 quiet reference follower_out vbn vbp tp_opamp
vfollower_probe follower_out reference dc 0 ac 0
ifollower_probe 0 follower_out dc 0 ac 0
vabove above quiet dc 3m
xcomparator vdd 0 above reference vdd vdd vbn decision tp_comparator
xsnubber_r reference snubber 0 sky130_fd_pr__res_high_po w=1.41 l=8
xsnubber_c snubber 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
cwire_reference reference 0 10f

.control
set num_threads=1
save v(amp_out) i(vprobe) v(follower_out) i(vfollower_probe)
op

* tian: the first run of each pair has the voltage injection, the second the current injection
alter @vprobe[acmag] = 1
ac dec 50 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 1g
alter @iprobe[acmag] = 0
let loop = -1 / (1 - 1 / (2 * (ac1.i(vprobe) * ac2.v(amp_out) - ac1.v(amp_out) * ac2.i(vprobe)) + ac1.v(amp_out) + ac2.i(vprobe)))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
settype decibel loop_db
meas ac unity_hz when loop_db=0 fall=last
meas ac phase_at_unity find loop_phase at=unity_hz
let phase_margin = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6
echo "unity_gain_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin"

alter @vfollower_probe[acmag] = 1
ac dec 50 1k 1g
alter @vfollower_probe[acmag] = 0
alter @ifollower_probe[acmag] = 1
ac dec 50 1k 1g
let loop = -1 / (1 - 1 / (2 * (ac3.i(vfollower_probe) * ac4.v(follower_out) - ac3.v(follower_out) * ac4.i(vfollower_probe)) + ac3.v(follower_out) + ac4.i(vfollower_probe)))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
settype decibel loop_db
meas ac follower_unity_hz when loop_db=0 fall=last
meas ac follower_phase_at_unity find loop_phase at=follower_unity_hz
let phase_margin = 180 + follower_phase_at_unity
let unity_mhz = follower_unity_hz / 1e6
echo "follower_unity_gain_mhz = $&unity_mhz"
echo "follower_phase_margin_deg = $&phase_margin"
rusage totalcputime
.endc

.end
