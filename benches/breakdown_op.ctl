*ng_script
* bias currents, offsets and filter phase at the corner, codes held and tones off. the probes are set
* by benches/breakdown.py from the devices' nets, since an extraction renames its devices.
op
let bias_s = 1e6*abs($bias_sensing)
echo "bias_sensing_ua = $&bias_s"
let bias_r = 1e6*abs($bias_reference)
echo "bias_reference_ua = $&bias_r"
let tail_s = 1e6*abs($tail_sensing)
echo "tail_sensing_ua = $&tail_s"
let tail_r = 1e6*abs($tail_reference)
echo "tail_reference_ua = $&tail_r"
let comparator_s = 1e6*abs($comparator_sensing)
echo "comparator_sensing_ua = $&comparator_s"
let comparator_r = 1e6*abs($comparator_reference)
echo "comparator_reference_ua = $&comparator_r"
let comparator_tail_s = 1e6*abs($comparator_tail_sensing)
echo "comparator_tail_sensing_ua = $&comparator_tail_s"
let comparator_tail_r = 1e6*abs($comparator_tail_reference)
echo "comparator_tail_reference_ua = $&comparator_tail_r"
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

