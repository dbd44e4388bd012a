*ng_script
* gain and the trips of the four slots at the test condition (27 c set by the bench), then the same at the corner
ac lin 1 1meg 1meg
let gain = mag(v(xchannel.f)/v(in))
echo "gain_test = $&gain"
set place = test
source $root/benches/trim_slots.ctl
alterparam conditions=1
reset
ac lin 1 1meg 1meg
let gain = mag(v(xchannel.f)/v(in))
echo "gain_corner = $&gain"
set place = corner
source $root/benches/trim_slots.ctl
