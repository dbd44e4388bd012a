.subckt tp_channel vdd vss vtrim vcm vcm_quiet vref in out trim sel b4 b3 b2 b1 b0

* signal path
xswitch vdd vss in vcm trim x tp_inputsw
xfilter vdd vss vcm vcm_quiet x f vbn vbp trim tp_bpf
xcomparator vdd vss f reference wella wellb vbn out tp_comparator

* reference follower
* vref is tied to vcm_quiet, a 13 pf node behind 1 mohm, where the comparator's input pair would leave
* 25 to 40 fc at every decision; the follower holds the reference against it. it is the filter's op-amp,
* whose offset the trim takes with the comparator's.
xfollower vdd vss vref reference reference vbn vbp tp_opamp
* with only a gate on its output the op-amp's inner miller loop rings at unity gain; a damping load holds it
* at 52 to 57 deg of margin over the corners, 48 deg at ss with low resistors and capacitors, and draws no
* dc current
xsnubber_r reference snubber vss sky130_fd_pr__res_high_po w=1.41 l=8 $ about 2 kohm; 4 kohm and 2.9 pf left 44 deg at ss with low passives on the drawn op-amp
xsnubber_c snubber vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pf
xbias vdd vss vbn vbp bias_ok tp_bias

* bias hold capacitors
* near 1 mhz the bias resistor's node is bypassed by its own capacitance, the beta multiplier's loop gain
* rises and vbp stops following vdd. the ripple on vbp and vbn then moves the preamp's tail current, which
* the preamp's imbalance at full code turns into a differential signal.
xbias_hold_vbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf holds vbp on vdd, 3.8 db at a/31 when slow and cold
xbias_hold_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pf holds vbn on vss, 2.4 db more

* quiet mid-rail balance
* vdd ripple couples onto vcm_quiet through the op-amps' input gates and acts against the op-amps' own
* supply ripple at their outputs. this capacitor brings the two near balance over the corners.
xquiet_c vcm_quiet vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pf, the balance lies between 2 and 4 pf

* trim path
xtrim vdd vss vtrim bias_ok sel b4 b3 b2 b1 b0 wella wellb tp_trim

cwire_f f vss 10f $ wire estimate, filter to comparator
cwire_vref vref vss 10f $ wire estimate, pin to follower
cwire_reference reference vss 10f $ wire estimate, follower to comparator
.ends tp_channel
