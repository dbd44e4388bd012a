filter: centre of the band-pass filter with the drawn network and the op-amp's schematic, normal mode

.include ../circuits/tp_bias.spice
.include ../circuits/tp_opamp.spice

* supplies and bias
vsupply supply 0 {vdd}
rsupply supply vdd 10
vmid vcm 0 {vdd/2}
xbias vdd 0 vbn vbp bias_ok tp_bias

* the filter as tp_bpf builds it, with trim low and normal high. the tone drives in at its 0 v level
* straight from the source; the input switch's 60 ohm would add 0.6 % to r1
vtrim trim 0 0
vnormal normal 0 {vdd}
vtone in 0 dc 0 ac 1
xnetwork 0 vcm quiet in out inn trim normal tp_bpf_network
xamp vdd 0 quiet inn out vbn vbp tp_opamp
cload out 0 30f $ comparator input and wire

.control
set num_threads=1
op
echo "quiet_v = $&v(quiet)"

* peak of the gain, where its slope falls through zero
ac dec 2000 300k 3meg
let gain = mag(v(out))
meas ac peak_gain max gain
let slope = deriv(gain)
meas ac centre_hz when slope=0 fall=1
let centre_khz = centre_hz / 1e3
echo "centre_khz = $&centre_khz"
echo "peak_gain = $&peak_gain"
rusage totalcputime
.endc
.end
