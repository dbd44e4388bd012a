*ng_script
* trips of the four slots: code 0, a/31, b/31 and the held code, named by the variable place
save v(vcm) v(vref) v(out)
tran 40n 28.9u
meas tran rise_zero when v(out)=0.9 rise=1 from=1u to=9u
meas tran vcm_zero find v(vcm) at=rise_zero
meas tran vref_zero find v(vref) at=rise_zero
meas tran rise_a when v(out)=0.9 rise=1 from=9.5u to=16u
meas tran vcm_a find v(vcm) at=rise_a
meas tran vref_a find v(vref) at=rise_a
meas tran rise_b when v(out)=0.9 rise=1 from=16.5u to=23u
meas tran vcm_b find v(vcm) at=rise_b
meas tran vref_b find v(vref) at=rise_b
meas tran rise_held when v(out)=0.9 rise=1 from=23.5u to=28.833u
meas tran vcm_held find v(vcm) at=rise_held
meas tran vref_held find v(vref) at=rise_held
let trip = 1e3*(vcm_zero - vref_zero)
echo "trip_zero_{$place}_cmv = $&trip"
let trip = 1e3*(vcm_a - vref_a)
echo "trip_a_{$place}_cmv = $&trip"
let trip = 1e3*(vcm_b - vref_b)
echo "trip_b_{$place}_cmv = $&trip"
let trip = 1e3*(vcm_held - vref_held)
echo "trip_held_{$place}_cmv = $&trip"
