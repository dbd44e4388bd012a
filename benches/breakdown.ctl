*ng_script
* bias currents, offsets and filter phase at the corner, codes held and tones off
op
let bias_s = 1e6*abs(@m.xsensing.xbias.xm4.msky130_fd_pr__pfet_01v8[id])
echo "bias_sensing_ua = $&bias_s"
let bias_r = 1e6*abs(@m.xreference.xbias.xm4.msky130_fd_pr__pfet_01v8[id])
echo "bias_reference_ua = $&bias_r"
let tail_s = 1e6*abs(@m.xsensing.xfilter.xamp.xtail.msky130_fd_pr__nfet_01v8[id])
echo "tail_sensing_ua = $&tail_s"
let tail_r = 1e6*abs(@m.xreference.xfilter.xamp.xtail.msky130_fd_pr__nfet_01v8[id])
echo "tail_reference_ua = $&tail_r"
let comparator_s = 1e6*abs(@m.xsensing.xcomparator.xmbias_in.msky130_fd_pr__nfet_01v8[id])
echo "comparator_sensing_ua = $&comparator_s"
let comparator_r = 1e6*abs(@m.xreference.xcomparator.xmbias_in.msky130_fd_pr__nfet_01v8[id])
echo "comparator_reference_ua = $&comparator_r"
let offset_s = 1e3*(v(xsensing.f) - v(vref_sensing))
echo "offset_sensing_mv = $&offset_s"
let offset_r = 1e3*(v(xreference.f) - v(vref_reference))
echo "offset_reference_mv = $&offset_r"
ac lin 1 1meg 1meg
let filter_s = 180/pi*ph(v(xsensing.f)/v(in_sensing))
echo "filter_sensing_deg = $&filter_s"
let filter_r = 180/pi*ph(v(xreference.f)/v(in_reference))
echo "filter_reference_deg = $&filter_r"
let gain_s = mag(v(xsensing.f)/v(in_sensing))
echo "gain_sensing = $&gain_s"
let gain_r = mag(v(xreference.f)/v(in_reference))
echo "gain_reference = $&gain_r"

* rising trips: both thresholds ramp down through the filter outputs
alterparam ramp=1
reset
save v(xsensing.f) v(xreference.f) v(vref_sensing) v(vref_reference) v(out_sensing) v(out_reference)
tran 5n 16u
wrdata ramp.dat v(xsensing.f) v(xreference.f) v(vref_sensing) v(vref_reference) v(out_sensing) v(out_reference)
alterparam ramp=0

* equal tones at each level, from the sensors' steady state
foreach level 40 100 150
  reset
  ac lin 1 1meg 1meg
  let amplitude_sensing = $level/1000
  let amplitude_reference = $level/1000
  let angle_sensing = 0
  let angle_reference = 0
  source $root/benches/steady_state.ctl
  reset
  save v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference) v(xsensing.f) v(xreference.f) v(vref_sensing) v(vref_reference)
  tran 2n 12u 6u
  wrdata tone_{$level}.dat v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference) v(xsensing.f) v(xreference.f) v(vref_sensing) v(vref_reference)
end
