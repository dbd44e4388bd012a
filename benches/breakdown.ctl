*ng_script
source $root/benches/breakdown_op.ctl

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
