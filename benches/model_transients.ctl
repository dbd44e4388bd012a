*ng_script
* threshold ramps on the held codes and on code 0, then tones at 100 mvpk, each from the sensors' steady state
* the deck sets held_sel_sensing, held_code_sensing, held_sel_reference, held_code_reference, ramp_stop,
* known_shift and the step angles held_angles and known_angles
save v(xsensing.f) v(xreference.f) v(vref_sensing) v(vref_reference) v(out_sensing) v(out_reference)
alterparam ramp=1
reset
tran 5n $ramp_stop 0 10n
wrdata ramps_held.dat v(xsensing.f) v(xreference.f) v(vref_sensing) v(vref_reference) v(out_sensing) v(out_reference)

alterparam sel_sensing=0
alterparam code_sensing=0
alterparam sel_reference=0
alterparam code_reference=0
reset
tran 5n $ramp_stop 0 10n
wrdata ramps_zero.dat v(xsensing.f) v(xreference.f) v(vref_sensing) v(vref_reference) v(out_sensing) v(out_reference)
alterparam ramp=0

alterparam vref_shift=$known_shift
foreach angle $known_angles
  reset
  ac lin 1 1meg 1meg
  let amplitude_sensing = 0.1
  let amplitude_reference = 0.1
  let angle_sensing = $angle
  let angle_reference = 0
  source $root/benches/steady_state.ctl
  reset
  save v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference)
  tran 5n 9u 6u
  wrdata known_{$angle}.dat v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference)
end

alterparam vref_shift=0
alterparam sel_sensing=$held_sel_sensing
alterparam code_sensing=$held_code_sensing
alterparam sel_reference=$held_sel_reference
alterparam code_reference=$held_code_reference
foreach angle $held_angles
  reset
  ac lin 1 1meg 1meg
  let amplitude_sensing = 0.1
  let amplitude_reference = 0.1
  let angle_sensing = $angle
  let angle_reference = 0
  source $root/benches/steady_state.ctl
  reset
  save v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference)
  tran 5n 9u 6u
  wrdata held_{$angle}.dat v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference)
end
