*ng_script
* trim at 1.8 v, 3.3 v and 27 c (set by the bench) with the tone off
* the transient stops once both channels have left trim mode and their fuse pins hold the codes
save v(sel_sensing) v(b4_sensing) v(b3_sensing) v(b2_sensing) v(b1_sensing) v(b0_sensing) v(sat_sensing)
+ v(sel_reference) v(b4_reference) v(b3_reference) v(b2_reference) v(b1_reference) v(b0_reference) v(sat_reference)
+ v(trim_late_sensing) v(trim_late_reference)
stop when time gt 2u when v(trim_late_sensing) lt 0.1 when v(trim_late_reference) lt 0.1
tran 10n 48u
source $root/benches/codes.ctl
let ended = 1e6*time[last]
echo "search_us = $&ended"
