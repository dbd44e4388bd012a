*ng_script
* op-amp output offsets, filter responses and input-referred noise at the corner, codes held
op
let offset_s = v(xsensing.f) - v(vcm)
echo "offset_sensing_v = $&offset_s"
let offset_r = v(xreference.f) - v(vcm)
echo "offset_reference_v = $&offset_r"

* filters from the in pins
ac dec 40 100k 10meg
let sensing_re = real(v(xsensing.f)/v(in_sensing))
let sensing_im = imag(v(xsensing.f)/v(in_sensing))
let reference_re = real(v(xreference.f)/v(in_reference))
let reference_im = imag(v(xreference.f)/v(in_reference))
wrdata filters.dat sensing_re sensing_im reference_re reference_im

* noise at each preamp's outputs, referred to its threshold and integrated to pi/2 times the preamp's bandwidth
alterparam tone_ac=0
foreach side sensing reference
  alterparam threshold_ac_sensing=0
  alterparam threshold_ac_reference=0
  alterparam threshold_ac_{$side}=1
  reset
  ac dec 40 1k 10g
  let preamp = mag(v(x{$side}.xcomparator.pre_n) - v(x{$side}.xcomparator.pre_p))
  let corner_level = preamp[0]/sqrt(2)
  meas ac preamp_3db when preamp=$&corner_level fall=1
  let limit = 1.5708*preamp_3db
  set noise_limit = $&limit
  noise v(x{$side}.xcomparator.pre_n, x{$side}.xcomparator.pre_p) vshift_{$side} dec 40 1k $noise_limit
  let input_v = inoise_total
  echo "noise_{$side}_v = $&input_v"
  echo "band_{$side}_hz = $noise_limit"
end
