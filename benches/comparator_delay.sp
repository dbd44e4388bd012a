* one comparator at the slow_cold channel's bias current and filter output at 100 mVpk; its rising trip from
* a slow ramp, then its delay from that trip's crossing to the output's edge on the tone
.param reference_current=6.6u tone_amplitude=212m

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 10
vmid mid 0 {vdd/2}
rmid mid vcm 100
ireference 0 vbn {reference_current}
xmreference vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult={m_bias} $ the bias's unit nmos, which the comparator's input mirror copies
vwella wella 0 {vdd}
vwellb wellb 0 {vdd}

* ramp of 2.5 uv/ns through the trip, then the tone from 13 us; the filter's output resistance
vramp ramp vcm dc 0 pwl(0 -15m 200n -15m 12.2u 15m 12.3u 0)
vtone tone ramp dc 0 sin(0 {tone_amplitude} 1meg 13u 0 0)
rfilter tone inp 200
bdifference difference 0 v=v(inp)-v(vcm)
xdut vdd 0 inp vcm wella wellb vbn out tp_comparator_grouped

* one sky130_fd_sc_hd__inv_1 input and 20 ff, without mismatch
xmload_n load_out out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1e12 $ inverter input
xmload_p load_out out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e12 $ inverter input
cload out 0 20f

.control
set num_threads=1
save difference out
tran 1n 18.2u 0 1n
meas tran rising when v(out)=0.875 rise=1
meas tran trip find v(difference) at=rising
let trip_mv = 1e3*trip
echo "trip_mv = $&trip_mv"
* the second cycle from 15.5 us, clear of the tone's start
let level = trip
meas tran crossing when v(difference)=$&level rise=2 td=15.5u
meas tran edge when v(out)=0.875 rise=2 td=15.5u
let delay = 1e9*(edge - crossing)
echo "delay_ns = $&delay"
.endc
