*ng_script
* steps at the corner with the codes held, each from the sensors' steady state
foreach angle -90 -45 0 45 90
  reset
  ac lin 1 1meg 1meg
  let amplitude_sensing = $target_sensing
  let amplitude_reference = $target_reference
  let angle_sensing = $angle
  let angle_reference = 0
  source $root/benches/steady_state.ctl
  reset
  save v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference)
  tran 5n 11u 6u
  wrdata step_{$angle}.dat v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference)
end
