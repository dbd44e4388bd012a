*ng_script
* search with the tone on, then ten cycles once the datasheet's wait after the later exit has passed
* the deck sets entered (a time when both channels are surely in trim mode), cycles_end (the wait and the
* window after the exit), clock_stops and the transient's bound
save v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference)
+ v(trim_late_sensing) v(trim_late_reference) v(clock) v(xsensing.closed) v(xreference.closed)
+ v(sel_sensing) v(b4_sensing) v(b3_sensing) v(b2_sensing) v(b1_sensing) v(b0_sensing) v(sat_sensing)
+ v(sel_reference) v(b4_reference) v(b3_reference) v(b2_reference) v(b1_reference) v(b0_reference) v(sat_reference)

* both searches ended
stop when time gt $&entered when v(trim_late_sensing) lt 0.1 when v(trim_late_reference) lt 0.1
tran 5n $bound
let exited = time[length(time) - 1]
let ended = exited lt ($bound - 1e-8)
echo "searches_ended = $&ended"

* the clock may stop once both searches have ended, since the fuse pins pass through while idle
if ended
  if clock_stops
    alter @vclock[pulse] = [ 0 0 1 1n 1n 1 2 ]
  end
  delete all
  let window_stop = exited + cycles_end
  stop when time gt $&window_stop
  resume
end

let exit_us = 1e6*exited
echo "exit_us = $&exit_us"
source $root/benches/codes.ctl
wrdata main.dat v(in_sensing) v(in_reference) v(out_sensing) v(out_reference) v(trim_sensing) v(trim_reference) v(clock) v(xsensing.closed) v(xreference.closed)
