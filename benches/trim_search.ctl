*ng_script
* the search at 1.8 v, 3.3 v and 27 c (set by the bench), with the input shorted
* the transient stops once busy has fallen and the tester holds the frame on the pins
save v(sel) v(b4) v(b3) v(b2) v(b1) v(b0) v(sat) v(busy_late)
stop when time gt 2u when v(busy_late) lt 0.1
tran 25n 44u
let last = length(time) - 1
let ended = 1e6*time[last]
echo "search_us = $&ended"
let found = v(sel)[last] gt 0.9
echo "held_sel = $&found"
let found = 16*(v(b4)[last] gt 0.9) + 8*(v(b3)[last] gt 0.9) + 4*(v(b2)[last] gt 0.9) + 2*(v(b1)[last] gt 0.9) + (v(b0)[last] gt 0.9)
echo "held_code = $&found"
let found = v(sat)[last] gt 0.9
echo "sat = $&found"
