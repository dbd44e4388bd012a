tp_bpf, tp_inputsw and tp_opamp characterisation

.include ../circuits/tp_bias.spice
.include ../circuits/tp_opamp.spice
.include ../circuits/tp_inputsw.spice
.include ../circuits/tp_bpf.spice

* supplies, bias and filter on separate sources to split the power
vsupply_bias supply_bias 0 {vdd}
rsupply_bias supply_bias vdd_bias 10
vsupply supply 0 {vdd}
rsupply supply vdd 10
vcm_source cm_source 0 {vdd/2}
rcm cm_source vcm 100
xbias vdd_bias 0 vbn vbp bias_ok tp_bias

* filter through the switch, normal mode
vtone tone 0 dc 0 ac 1
rgenerator tone in 50
vnormal normal 0 0
xswitch vdd 0 in vcm normal x closed tp_inputsw
xfilter vdd 0 vcm x out vbn vbp normal tp_bpf
cload out 0 30f $ comparator input and wire

* switch on-resistance, 1 mv across it
vswept swept 0 0
xswitch_ron vdd_test 0 swept vcm normal x_ron closed_ron tp_inputsw
eforce forced 0 swept 0 1
voffset forced x_ron dc 1m

* shunt resistance in trim mode
vtrim trim 0 {vdd}
vshunt_in shunt_in 0 0
xswitch_shunt vdd_test 0 shunt_in vcm trim x_shunt closed_shunt tp_inputsw
vshunt_force shunt_force 0 {vdd/2 + 1m}
vshunt_meas shunt_force x_shunt 0

* op-amp tests on their own supply
vsupply_test supply_test 0 {vdd}
rsupply_test supply_test vdd_test 10

* open loop, dc feedback through 1 gohm and 1 f
xopen vdd_test 0 open_inp open_inn open_out vbn vbp tp_opamp
vopen_inp open_inp vcm dc 0 ac 1
rfeedback open_out open_inn 1g
cfeedback open_inn 0 1
xopen_network 0 open_load_in open_out open_network_inn vdd_test tp_bpf_network
ropen_load_in open_load_in 0 50
copen_load open_out 0 30f

* follower slew, 0.7 to 1.1 v step with 1 ns edges, filter network and comparator load
xslew vdd_test 0 step slew_out slew_out vbn vbp tp_opamp
vstep step_source 0 pulse(0.7 1.1 100n 1n 1n 400n 1u)
rstep step_source step 50
xslew_network 0 slew_load_in slew_out slew_out vdd_test tp_bpf_network
rslew_load_in slew_load_in 0 50
cslew_load slew_out 0 30f

.control
set num_threads=1
op
let bias_mw = -i(vsupply_bias) * {vdd} * 1e3
let filter_mw = -i(vsupply) * {vdd} * 1e3
echo "bias_mw = $&bias_mw"
echo "filter_mw = $&filter_mw"
echo "out_dc_v = $&v(out)"

* filter response
ac dec 400 100k 10meg
let gain = abs(v(out))
meas ac peak max gain
let out_imag = imag(v(out))
meas ac f0_hz when out_imag=0
let corner_gain = peak / sqrt(2)
meas ac low_hz when gain=corner_gain rise=1
meas ac high_hz when gain=corner_gain fall=1
meas ac gain_1mhz find gain at=1meg
let f0_mhz = f0_hz / 1e6
let q = f0_hz / (high_hz - low_hz)
echo "f0_mhz = $&f0_mhz"
echo "q = $&q"
echo "gain_1mhz = $&gain_1mhz"

* op-amp open loop
let open_gain = db(v(open_out) / v(open_inp))
meas ac dc_gain_db find open_gain at=100k
echo "opamp_dc_gain_db = $&dc_gain_db"
ac dec 50 100k 1g
let open_gain = db(v(open_out) / v(open_inp))
let open_phase = 180 / pi * cph(v(open_out) / v(open_inp))
meas ac gbw_hz when open_gain=0 fall=last
let gbw_mhz = gbw_hz / 1e6
meas ac phase_at_gbw find open_phase at=gbw_hz
echo "opamp_gbw_mhz = $&gbw_mhz"
echo "opamp_phase_at_gbw_deg = $&phase_at_gbw"

* switch on-resistance over the tone
dc vswept -0.15 0.15 0.005
let ron = 1m / abs(i(voffset))
meas dc ron_max max ron
meas dc ron_min min ron
let shunt_ohm = 1m / abs(i(vshunt_meas))
meas dc shunt_trim_ohm find shunt_ohm at=0
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "shunt_trim_ohm = $&shunt_trim_ohm"

* slew
tran 0.2n 1u
meas tran rise_20 when v(slew_out)=0.78 rise=1
meas tran rise_80 when v(slew_out)=1.02 rise=1
meas tran fall_80 when v(slew_out)=1.02 fall=1
meas tran fall_20 when v(slew_out)=0.78 fall=1
let slew_rise = 0.24 / (rise_80 - rise_20) / 1e6
let slew_fall = 0.24 / (fall_20 - fall_80) / 1e6

echo "slew_rise_v_per_us = $&slew_rise"
echo "slew_fall_v_per_us = $&slew_fall"
rusage totalcputime
.endc

.end
