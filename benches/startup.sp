tp_bias start-up on 1 us and 100 us supply ramps

* fast ramp
vfast supply_fast 0 pwl(0 0 1u {vdd})
rfast supply_fast vdd_fast 10
xfast vdd_fast 0 vbn_fast vbp_fast ok_fast tp_bias
vmeas_fast vdd_fast drain_fast 0
xmirror_fast drain_fast vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cgates_fast_vbn vbn_fast 0 1p $ estimate of the mirror gates on vbn
cgates_fast_vbp vbp_fast 0 2.5p $ the op-amp reference units on vbp
xhold_fast_vbp vbp_fast vdd_fast sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ the channel's hold capacitor on vbp
xhold_fast_vbn vbn_fast 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ the channel's hold capacitor on vbn
cload_fast ok_fast 0 5f

* slow ramp
vslow supply_slow 0 pwl(0 0 100u {vdd})
rslow supply_slow vdd_slow 10
xslow vdd_slow 0 vbn_slow vbp_slow ok_slow tp_bias
vmeas_slow vdd_slow drain_slow 0
xmirror_slow drain_slow vbn_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cgates_slow_vbn vbn_slow 0 1p $ estimate of the mirror gates on vbn
cgates_slow_vbp vbp_slow 0 2.5p $ the op-amp reference units on vbp
xhold_slow_vbp vbp_slow vdd_slow sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ the channel's hold capacitor on vbp
xhold_slow_vbn vbn_slow 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ the channel's hold capacitor on vbn
cload_slow ok_slow 0 5f

.control
set num_threads=1
save v(vdd_fast) v(vdd_slow) i(vmeas_fast) i(vmeas_slow) v(ok_fast) v(ok_slow)
tran 5n 140u 0 20n

let ifast = i(vmeas_fast)
let islow = i(vmeas_slow)
meas tran ifast_final avg ifast from=120u to=140u
meas tran islow_final avg islow from=120u to=140u
meas tran cross_fast when v(vdd_fast)=1.6 rise=1
meas tran cross_slow when v(vdd_slow)=1.6 rise=1
meas tran ok_max_fast max v(ok_fast) from=0 to=140u
meas tran ok_max_slow max v(ok_slow) from=0 to=140u

* times are rounded to 10 ns, since the largest step is 20 ns. A bias that never
* starts prints nan, so that the measures below never run on a dead circuit.
echo "ramp 1 us"
print ifast_final
if ifast_final > 5e-6
  let band_fast = abs(ifast - ifast_final) - 0.1 * ifast_final
  meas tran settle_fast when band_fast=0 cross=last
  let time_fast = floor(max(0, (settle_fast - cross_fast) * 1e8) + 0.5) / 100
  echo "time_us = $&time_fast"
else
  echo "bias did not start"
  echo "time_us = nan"
end
if ok_max_fast > 0.9
  meas tran ok_rise_fast when v(ok_fast)=0.9 rise=1
  let ok_fast_us = ok_rise_fast * 1e6
  echo "bias_ok_rise_us = $&ok_fast_us"
else
  echo "bias_ok never rose"
end

echo "ramp 100 us"
print islow_final
if islow_final > 5e-6
  let band_slow = abs(islow - islow_final) - 0.1 * islow_final
  meas tran settle_slow when band_slow=0 cross=last
  let time_slow = floor(max(0, (settle_slow - cross_slow) * 1e8) + 0.5) / 100
  echo "time_us = $&time_slow"
else
  echo "bias did not start"
  echo "time_us = nan"
end
if ok_max_slow > 0.9
  meas tran ok_rise_slow when v(ok_slow)=0.9 rise=1
  meas tran vdd_at_ok_slow find v(vdd_slow) at=ok_rise_slow
  let ok_slow_us = ok_rise_slow * 1e6
  echo "bias_ok_rise_us = $&ok_slow_us"
  echo "bias_ok_vdd = $&vdd_at_ok_slow"
else
  echo "bias_ok never rose"
end
rusage totalcputime
.endc

.end
