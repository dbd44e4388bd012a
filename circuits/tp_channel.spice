.subckt tp_channel vdd vss vtrim vcm vcm_quiet vref in out trim sel b4 b3 b2 b1 b0

* signal path
xswitch vdd vss in vcm trim x closed tp_inputsw
xfilter vdd vss vcm vcm_quiet x f vbn vbp trim tp_bpf
xcomparator vdd vss f reference wella wellb vbn decision tp_comparator

* output hold
* from trim's fall until the series switch has closed the filter rings from its input node's discharge and
* the comparator toggles. out follows the decision in trim mode, is held low after trim falls, and is
* released once the switch has closed and the decision has been low, so that its first rise is a real one.
xdecisionbp decisionb decision vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter
xdecisionbn decisionb decision vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small logic inverter
* release latch, reset while the switch is open
* release carries 1 pf, so that it takes about 20 ns to swing and stays within a few mv of its rail at
* each edge of out. with a bare node the simulator set the latch within one 1 ns step while the comparator
* regenerated, and a weak inverter on a smaller capacitor let out's edges kick release beyond the rails.
xreleasebp_closed releaseb closed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 pull-up
xreleasebp_decision releaseb decisionb releasebp_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21 pull-up, series pair doubled
xreleasebp_release releasebp_mid release vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21 pull-up, series pair doubled, on the rail side
xreleasebn_closed releaseb closed releasebn_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 pull-down, series device doubled
xreleasebn_release releasebn_mid release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 pull-down, holds the latch
xreleasebn_decision releasebn_mid decisionb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 pull-down, sets it with the decision low
xreleaseb_c releaseb vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 ff, so that the decision's edges overshoot releaseb by little
xreleasep release releaseb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter
xreleasen release releaseb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small logic inverter
xrelease_c release vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf
* out = decision and (trim or release)
* in each series pull-up the device whose gate holds still in normal operation sits on the rail side, so that
* the pair's middle node stays on a rail. with it on the other side that node floated and out's edges
* coupled it 0.19 v below ground on the stress bench's fast power-up at fast_hot.
xoutbp_decision outb decision vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 pull-up
xoutbp_release outb release outbp_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21 pull-up, series pair doubled
xoutbp_trim outbp_mid trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ oai21 pull-up, series pair doubled, on the rail side
xoutbn_decision outb decision outbn_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 pull-down, series device doubled
xoutbn_trim outbn_mid trim vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 pull-down
xoutbn_release outbn_mid release vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ oai21 pull-down
xoutp out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives an hd inverter and 20 ff, as the comparator's own output did
xoutn out outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives an hd inverter and 20 ff, as the comparator's own output did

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
cwire_decision decision vss 5f $ wire estimate, comparator to the output hold
cwire_closed closed vss 10f $ wire estimate, input switch to the output hold
.ends tp_channel
