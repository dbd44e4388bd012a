noise: the drawn comparator's own noise ahead of regeneration, as degrees at 20 mvpk through a filter gain of 2

.include ../circuits/tp_bias.spice
.include sensor.spice

* the comparator alone, biased by the channel's bias block, inputs at mid-rail. each input is driven
* through the op-amp's closed-loop output impedance inside the filter, 112 ohm at 1 mhz at tt, drawn
* as a kit resistor. the noise is read at the preamp outputs, referred to the input and integrated
* to pi/2 times the preamp's own -3 db bandwidth, as the channel's jitter bench does.
vsupply supply 0 {vdd}
rsupply supply vdd 10
vmid mid 0 {vdd/2}
* the signal input sits 3 mv below the threshold, outside the hysteresis, so that the operating point has
* the output low. balanced inputs also admit the metastable solution, in which the hysteresis loop holds
* the preamp outputs and the gain reads near zero (ss, -20 c, 1.85 v). the preamp is linear at 3 mv.
vinput drive mid dc -3m ac 1
xsourcep drive inp 0 sky130_fd_pr__res_high_po w=5.73 l=0.69 $ 112 ohm, the filter's output impedance
xsourcen mid inn 0 sky130_fd_pr__res_high_po w=5.73 l=0.69 $ the same on the threshold side
xbias vdd 0 vbn vbp bias_ok tp_bias
xcomparator vdd 0 inp inn vdd vdd vbn out tp_comparator
xload out vdd timer_input

.control
set num_threads=1
set klu=0

* preamp bandwidth
ac dec 40 1k 10g
let preamp = mag(v(xcomparator.pre_n) - v(xcomparator.pre_p))
let low_gain = preamp[0]
set low_gain = $&low_gain
let corner_level = low_gain/sqrt(2)
meas ac preamp_3db when preamp=$&corner_level fall=1
let limit = 1.5708*preamp_3db
set noise_limit = $&limit

* noise at the preamp outputs referred to the input
noise v(xcomparator.pre_n, xcomparator.pre_p) vinput dec 40 1k $noise_limit
let input_uv = 1e6*inoise_total
set input_uv = $&input_uv

let deg_rms = 57.2958*$input_uv*1e-6/(2*0.02)
echo "preamp_gain = $low_gain"
echo "noise_limit_hz = $noise_limit"
echo "input_uv = $input_uv"
echo "deg_rms = $&deg_rms"
rusage totalcputime
.endc
.end
