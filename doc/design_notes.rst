Design notes
============

Each entry is a failure met while building the channel, its cause and the fix that was made. Figures are
from schematic simulations at the corner named, unless an entry says that the comparator was extracted.

Bias and supply sense
---------------------

bias_ok read high at 0.9 V VDD (ss, -20 C)
   The first detector was a NOR gate on an NMOS mirror, and below the PMOS threshold its devices fought in
   subthreshold and left the output at VDD. VDD is now sensed by a long PMOS into a resistor, and the
   output comes from a node that sits at VDD by default through an inverter, so that undefined inputs give
   a low bias_ok.

bias_ok glitched high on the 1 us ramp
   The weak pull-up node could not follow the fast supply ramp. A 50 fF MIM capacitor from that node to VDD
   now holds it at VDD while the supply rises.

A 0.42/20 PMOS would not load at ss
   The model refuses it ("Pclm not positive"). The weak pull-ups use L = 15 um.

Op-amp and filter
-----------------

Op-amp offset of 1.4 mV sigma
   The PMOS mirror at 8/1 dominated. At 16/2 the offset fell to 0.65 mV over 16 samples, at the cost of GBW
   falling from 80 to 62 MHz.

Loop unity gain at 35 MHz
   The Miller capacitor of 0.97 pF was too large. It is 0.58 pF with a 3.7 kOhm nulling resistor, which
   gives 54 MHz and 74 degrees of phase margin in the filter at tt.

Filter centre 2.3 % low
   The op-amp's finite GBW pulls the centre down. The three resistors were scaled by 0.977.

Input switch
------------

Series switch R_on of 93 Ohm at ff, 85 C
   A 10 um NMOS was too narrow. It is 14 um wide, 58 to 66 Ohm over +-150 mV at that corner.

Shunt of 7.7 kOhm at ss, -20 C
   A 4 um NMOS has little overdrive at mid-rail. It is 16 um wide.

1.935 V across the shunt PMOS during the stress run
   In normal mode the switched node follows the tone to 150 mV below ground, while the shunt PMOS has its
   gate and well at VDD. The shunt PMOS is now a g5v0d10v5 device, since a pfet_01v8 there would take
   VDD + 0.15 V.

out toggled while the series switch was open
   For 3.6 to 6.3 us after trim falls the filter rings from the discharge of its input node, and the exit
   bench at slow_cold showed out rising four times and falling four times in the 6.31 us from trim's fall to
   the switch closing, with the tone off and on. A timer that counts edges would count them. The channel
   now holds out low from trim's fall until the switch has closed: an OAI gate passes the comparator's
   output while trim is high or a release latch is set, and the latch is reset while the switch is open and
   set once it has closed and the comparator's output is low, so that out's first rise after the exit is
   one of the tone's. The exit bench reads no edge of out in that interval at tt, slow_cold and fast_hot,
   with the tone off and on. The two gates add about 0.14 ns to out's rising edge (0.05 deg at 1 MHz on the
   exit bench at slow_cold), the same in both channels.

The output hold's latch flipped in the simulator
   With small fast devices on bare latch nodes the exit bench at tt showed a 4 ns pulse on out 0.16 us after
   the switch closed, with the tone off: the latch had set within one 1 ns step while the comparator's output
   was still high, and a rerun with steps of at most 0.5 ns showed no pulse. Long weak devices on small
   capacitors kept the latch from turning over so fast, but the stress bench then read 7.67 V from source to
   body at a floating node between two series PMOS, and with only the inverter weak out's edges kicked release
   0.14 V below ground (1.94 V from gate to body at tt). The latch keeps small logic devices, and release
   carries 1 pF, so that in a deck of the hold alone it takes 6.8 to 17.4 ns to swing (10 to 90 %) against the
   benches' largest step of 5 ns and stays within 0.3 mV of its rail. The latch sets within 18 ns of the
   comparator's output falling at slow_cold.

A floating node in the output hold 0.19 V below ground
   The stress bench at fast_hot then read 2.04 V from source to body at the series node of the output gate's
   pull-up, on the 1 us supply ramp: with the release device on the rail side, that node floated in normal
   operation and out's edges coupled it below ground. In both series pull-ups the device whose gate holds
   still in normal operation now sits on the rail side, and releaseb carries 100 fF against the decision's
   edges. The stress bench reads 1.831 V at tt and 1.871 V at fast_hot, against 1.8767 V at fast_hot in the
   README's sign-off run, before the hold.

Comparator
----------

Hysteresis lost at ff, 85 C and too large at ss, -20 C
   The fold of the decision stage comes from the cross-coupled gain beating the diode loads and their output
   conductance, and that conductance moves with the corner, so no single width ratio held 1 to 3 mV. The
   cross-coupled and diode loads are now equal, and the output steers a 0.94 uA current into one preamp load,
   so the hysteresis is that current over the preamp's transconductance. The comparator's characterisation
   deck read 1.39 to 2.55 mV over the corners, before the preamp capacitor below was enlarged.

Jitter of 0.66 deg at fast_hot
   The op-amp's broadband output noise, integrated to the preamp's 100 MHz band, dominated. A 580 fF
   capacitor across the preamp outputs narrows the band to about 20 MHz, and the row reads 0.36 deg.

Long PMOS loads would not fit the stress limit
   A diode-connected pfet_01v8 needs 1.4 V or more of Vsg at L >= 0.5 um, and 1.19 V at L = 0.25 um with
   its well boosted at ss, -20 C, which puts 1.85 V across the oxide. The decision-stage loads use
   L = 0.15 um (1.06 V), and the preamp has resistor loads.

Tails out of saturation
   Biased straight from vbn, the tails needed too much headroom. A low-density bias branch sets the tail
   gates, and a shorter common-mode resistor lifts the preamp outputs to 1.07 V.

Delay change of 3.4 ns between input slopes
   The decision stage is limited by its gain-bandwidth once it folds and must swing about 0.2 V. A 1:10
   output mirror first let the rising edge fire early in the flip (1.54 ns at tt). It went when the
   hysteresis moved to a steered current and the decision loads were made equal, so the buffer's mirror is
   now 1:1, and the curves run gives the delay against slope.

Preamp noise of 210 uV
   The preamp's band reached 275 MHz. A 72 fF MIM capacitor across its outputs limits it.

A fast ramp overstated the trips
   At 10 uV/ns the comparator's lag inflated the hysteresis. The characterisation ramp is 2.5 uV/ns.

Trim search and its simulation
------------------------------

False highs during the search
   A code step that changed sel with the bits, or both added and cleared bits, passed for a few tens of ns
   through codes that lower the trip, since the level shifters rise more slowly than they fall. The
   comparator flipped and its hysteresis held it high, so the search stopped early with a positive
   residual (up to 1.9 mV at tt). The search now keeps well B selected down to code 0, changes the well
   only at code 0, and steps through a bridge code so that each change only adds or only clears bits. The
   logic bench checks every step for this.

Well edges kicked the comparator
   Even a one-code step on a well coupled into the decision stage through the load junctions fast enough to
   flip the comparator when its trip sat 0.45 mV (at its input) above zero, so the search stopped one code
   early. Each well now has 1 pF of MIM capacitance, which stretches its edges to tens of ns.

Residual read without the op-amp's offset
   The trim bench first took the trip as f - vref, which leaves out the op-amp's output offset that the
   search trims together with the comparator's. It now takes vcm - vref at the rising edge, the trip seen
   by the input.

Sensor ringing after trim mode
   Leaving trim mode stepped the switched node from vcm back to 0 V, which rang the sensor's motional branch
   at 1 MHz for tens of us. The residual at the test condition is therefore measured in a later process with
   the held code on the fuse pins, not right after the search.

The trim exit rang the sensor for tens of us
   Closing the series switch onto node a, charged to vcm in trim mode, kicked the sensor's motional branch,
   and while the switch was open the unloaded sensor had settled to another amplitude and phase. main's
   window at tt saw the sensing tone grow from 31 to 43 mVpk, and the tester was asked to wait 80 us. The
   series switch now closes 3.6 to 6.3 us after trim falls, once node a has discharged through R2, a dummy
   load of 12 kOhm and 6.5 pF holds the sensor near its loaded state while the switch is open, and the shunt
   to vcm closes only once the series switch has opened. `make exit` reads a ring of 0.036 to 0.083 mV at in
   with the tone off, and one channel's phase within 0.05 deg of its settled value 14.5 to 20 us after trim
   falls, so main reads 20 us after the later exit and the datasheet asks for 20 us.

Two Icarus simulations in one ngspice process
   ivlng loads one Icarus runtime a process, so a second d_cosim instance aborts. Both channels' searches
   and fuse testers share one compiled design.

A second analysis in one ngspice process
   Icarus cannot be restarted, so after the first analysis the d_cosim instance has no ports and reports a
   mismatch. Every deck that holds the logic runs one transient, and the benches that need the search at
   the test condition and then the corner run the stages as separate ngspice processes on the same
   netlist and seed, which draw the same mismatch sample.

Comparisons in .control
   `let x = v(a) > 0.9` is taken as an output redirect. The decks use `gt`.

Phase spread of a pair
----------------------

A fixed phase difference between the two channels of a pair
   A pair's error was the same at every step and amplitude, and spread 0.70 deg (one sigma) over ten
   samples at tt. The breakdown bench put most of it in the filters' phase difference at 1 MHz, which
   followed a bias-current difference of 11 to 16 % between the channels through the op-amp's GBW. Each
   channel's beta multiplier dropped only about 90 mV on its resistor. The beta multiplier now has
   k = 16, long devices and about 0.19 V on its resistor, the op-amp's tail mirrors a local diode fed from
   vbp through matched units, and the input pair's gm is doubled, so the centre moves less with the GBW.
   The spread fell to 0.19 deg at tt and 0.26 deg at slow_cold.

Bias current rose with the supply
   With a 2/8 diode, 16/4 PMOS units and k = 4 the current rose 15 to 33 % from 1.6 to 1.85 V at fast_hot,
   and start-up took 9.1 us on the 100 us ramp. The diode needed 1.4 V, which pushed its PMOS towards
   triode and left the k device in triode. An 8/8 diode with k = 16 and 48/4 PMOS units cut the rise to
   about 2 %.

Wide short PMOS mirror units matched worse
   64/2 units gave 3.2 % between channels against 1.3 % at 16/4, because at L = 2 um they sat in weak
   inversion, where the threshold mismatch turns into current through gm/I. The units are L = 4 um in
   strong inversion.

Phase margin of 46 deg after doubling the input pair's gm
   The old 0.58 pF Miller capacitor left 46 deg at fast_hot, and a larger nulling resistor made it worse
   (28 deg) by raising the unity-gain frequency. A 0.8 pF capacitor gives 59 deg.

Start-up slower with the larger PMOS gates
   The 0.42 um start-up pull needed 1.2 us on the 1 us ramp. At 2 um it takes under 1 us.

Spread of 0.376 deg at slow_cold on the drawn blocks
   `make spread` on commit 480d956, once the op-amp, the network and the bias were drawn, read 0.376 deg
   over ten slow_cold dies against the aim of 0.33 deg, and 0.244 deg on commit 0af596b before them. On
   commit e7fab88, whose trim path draws other dies from the same seeds, `make spread-blocks` read 0.224 deg
   over ten slow_cold dies with every drawn block extracted, and 0.464, 0.209 and 0.341 deg with the
   op-amp's, the network's and the bias's schematic in place of its layout. Ten dies give a sigma within
   about a quarter. No schematic brought the spread down, so no drawn block raised it. At tt the same runs
   read 0.179 deg drawn, 0.260 deg with the op-amp's schematic and 0.220 deg with the bias's. Ten more
   slow_cold dies with every drawn block extracted (seed 2) read 0.161 deg, so that twenty read 0.190 deg,
   and thirty with those of commit 480d956 read 0.268 deg. Ten-die figures of one design range as widely as
   the rise did.

   `make breakdown` on the drawn blocks split the same ten dies (0.224 deg). The difference between the two
   comparators' delays on the tone spread 0.226 deg, the filters' phase difference at 1 MHz 0.105 deg, and
   what the trim leaves of the op-amps' offsets 0.113 deg. The worst die of commit 480d956 (slow_cold sample
   1, -0.884 deg at 0 deg in the breakdown) carried -0.718 deg in its comparators' delays, 19.42 against
   17.43 ns, and only -0.098 deg in its filters, so its fixed error came from the comparators and not the
   filters. The delay share did not follow the comparators' tail currents, whose difference reached 17.7 %
   on one die.

   The comparator_delay bench runs the schematic comparator alone at slow_cold's bias current and filter
   output, with the mismatch of all its devices and then of one group at a time (`make comparator-delay`).
   Over 40 dies the delay spread 0.36 ns with every device, 0.37 ns with the decision stage's PMOS loads
   alone, 0.20 ns with the bias mirror alone and 0.09 ns with the buffer alone, and 0.01 to 0.03 ns with
   either pair, the preamp's loads or the hysteresis. A delay sigma of 0.36 ns is 0.18 deg between two
   channels at 1 MHz, near the 0.226 deg that the breakdown found on ten dies. The loads are 10/0.15 um with
   4.8 mV of threshold sigma each, and the cross-coupled pair equals the diodes, so the decision stage runs
   at a positive-feedback gain near one, where a few millivolts between its loads move its regeneration
   time. The trim nulls the static trip through these loads' wells and leaves their delay.

   Nothing was changed. In a scratch copy of the same deck, taking the comparator's bias from vbp through
   one 48/4 PMOS unit of the bias, as the op-amp's tail does, cut the bias mirror's part of the delay sigma
   from 0.19 to 0.06 ns and the whole from 0.42 to 0.35 ns over 40 other dies, about 0.04 deg of the pair's
   spread. That needs a vbp port on the comparator and a new drawing. The loads' part needs longer loads or
   less positive feedback in the decision stage, which moves its trim range, and was not tried.

Trim steps and the search's reads
---------------------------------

Wrong well at code 0
   A die 0.16 mV above zero (slow_cold) took well B and ended at B/0. Entering trim mode steps the
   filter's input to mid-rail, and the filter rings with its op-amp saturated. After the 64-clock entry
   wait about 0.45 mV of it was left, and the hysteresis latched the comparator high at code 0. The entry
   wait is 84 clocks, and the read at code 0 waits 12 clocks.

False highs on well B
   A die stopped three codes early at B/5 (fast_hot). Every code step kicks the selected well towards VDD
   through the switch tree's gate capacitance, by about 17 mV with 1 pF, which lowers the trip on well B by
   several fine steps. Each well now has 2.9 pF more, and a high counts only when a second read 6 clocks
   later agrees.

Fine steps ran out at 6.6 mV
   A die 9.1 mV off at the comparator ended at A/26 with 0.79 mV, because the first graded string had its
   fine steps only up to 6.6 mV. The fine steps, 0.30 to 0.50 mV at the comparator, now reach code 26
   (10.4 mV), and five coarse codes take the rest.

Channels stepping each other through the shared mid-rail
   With the input shorted, each channel drew about 52 uA from vcm through R1 and R2, so one channel leaving
   trim mode stepped vcm and rang the other's filter. With the mid-rail source at 1 kOhm the reference
   channel stopped at B/20 against about B/6 and the main bench read 1.79 deg at tt. R2 now returns to
   vss through a switch that opens in trim mode, so no current flows from vcm once node a has charged.

Coarse codes where a systematic offset lands
   The fine steps reached only about 3.5 mV at the input at tt, and the five coarse codes above took the
   remaining 6 mV in steps of about 1.2 mV. A die with a systematic offset between 3.5 and 6 mV, from
   package stress or an offset between vref and vcm, would have trimmed to 1 to 2 mV with sat clear, and
   the trim row's 60 dies lay near zero, where no coarse code is used. The taps are now graded for fine
   steps out to 6.5 mV at the channel input at the test condition on the flattest die (typical), and the
   coarse codes lie beyond 6 mV on every die. The string's total length is unchanged, so
   the top tap stays where it was.

Fine steps above 0.5 mV on the slow and fast dies
   The curves run on the graded taps found fine steps of at most 0.387 mV at the input on the tt dies but up
   to 0.574 mV on the slow_cold dies and 0.549 mV on the fast_hot dies at 1.8 V and 27 C. The taps set even
   steps at the comparator, and those dies' filters, centred at 804 and 1270 kHz, have a gain of only 2.15
   and 1.97 at 1 MHz at 27 C against 3.01 at tt, so the same step is larger at the input. The residual rows
   hold (0.317 mV on the mismatch dies, 0.321 mV with the systematic offsets), but a residual can reach one
   step, so the curves' step rows stand in signoff/pending. The steps also vary along the string (0.21 to
   0.39 mV at the input on the tt dies). The string has not been regraded for the lower gain. On the drawn
   blocks the curves read 0.584 mV on the slow_cold dies and 0.481 mV on the fast_hot ones.

Short reads at the graded codes
   The graded string's fine steps are larger, and on the slow die a fine step's trip came within 0.05 mV
   (at the comparator) of its end 450 ns after the code changed, a coarse step's after 575 ns. A read before
   that misses a small overdrive and stops a code late. Fine reads now wait 7 clocks and coarse ones 8. Well
   B's jumps move the well by a quarter to three quarters of the full boost, and a bridge eight or more codes
   from its target swings the well for a clock first, so the reads after them wait as long as the code-0
   read, 12 clocks. The logic bench sweeps every code with slow reads and a settling well. A search up well
   A to sat now ends near 39 us after start, and the phase benches' search stage runs to 48 us.

Phase search read before it had ended
   The longer reads made a search that runs up well A end after the 27 us transient of the phase bench's
   search stage, which read the codes at its last point. That stage now stops once both channels have left
   trim mode, and fails if either has not.

Drawn comparator
----------------

Metal1 spacing at the single-finger 0.15 um devices
   Source and drain stubs drawn as wires grow by half their width at each end, so the two stubs came
   0.1 um apart over the gate. They are plain rectangles starting at the strips.

Metal1 area at the unused gate contacts
   The generator puts a gate contact at both ends of a 0.15 um device, and the unused one is too small on
   its own. A small metal1 pad enlarges it.

Contact spacing at the tap-ring corners
   The horizontal and vertical contact runs met at the corners. They stop 0.45 um short of each corner.

Metal3 notches in the buffer's routing channel
   Two 0.38 um via pads of one net sat on a 0.3 um line. The channel's lines are 0.38 um wide.

Preamp loads split for interdigitation
   Each load is two series halves, so that the two loads interleave between dummies. Each half adds a
   contact head of about 221 Ohm, so the halves are 12.14 um long rather than 12.75, which keeps each load
   at 6.02 kOhm.

Slower comparator when extracted
   From the filter's crossing to the output edge the extracted comparator takes 13.0 to 13.8 ns against 9.5
   to 10.1 ns on the schematic, mostly from the wiring on the preamp outputs (57 and 58 fF, and 30 fF
   between them). The delay is common to both channels, and its mismatch is what the phase rows see.

Preamp outputs loaded unequally
   The first layout put 9.4 fF to the supplies on pre_n against 14.7 fF on pre_p, because the 580 fF MIM
   had its bottom plate on pre_p. The capacitor is now two anti-parallel halves of 11.98 by 11.98 um
   mirrored about the axis, and a twin of the decision tail's riser and of pre_cm's riser stands beside
   pre_n, which brought the two within 2 %. dec_a and dec_b were 8 % apart until vdd was run between their
   rows in the buffer channel and both rows were given the same length. They are within 1.1 %.

Noise bench on a metastable operating point
   At ss, -20 C and 1.85 V the comparator's own noise bench found the operating point with the decision
   stage balanced and the output at mid-rail. Balanced inputs admit that solution beside the two latched
   ones, and in it the hysteresis loop holds the preamp outputs, so the preamp's gain read 0.008 and the
   bench failed. Both noise benches now set the threshold 3 mV above the signal input, outside the
   hysteresis, so that the output is low and the preamp is still linear.

Trim logic through the flow
---------------------------

Delay cells on every port
   The stock flow's port buffering put a clkdlybuf4s15_1, a delay cell, on every input and output of
   trim_search. flow/config.mk now names sky130_fd_sc_hd__buf_2 for the port buffers. The routed block
   still met setup and hold at both corners and routed clean.

Model
-----

A plain band-pass missed the filter's phase at 1 MHz
   Fitted over 0.5 to 2 MHz, H(s) with f0, Q and G alone missed the .ac phase at 1 MHz by 0.03 deg at tt
   and 0.42 deg at fast_hot, because the op-amp's finite bandwidth adds phase that grows with frequency.
   The model's filter carries an excess delay (2.1 to 3.6 ns over the corners), which brings the fit
   within 0.034 deg.

No CPU time in the ngspice logs
   The model bench first read its CPU time from `rusage totalcputime`, which in this ngspice build prints
   the elapsed time. It takes the simulations' CPU time from the operating system's accounting of its
   child processes instead.

The transistors' error moves between steps
   In the model bench the pair's error moves by 0.05 to 0.09 deg between the -45 and +45 deg steps, which
   is most of agree_deg. A separate supply and mid-rail for the reference channel left it unchanged. A
   window at 17 to 20 us instead of 6 to 9 us shrank it and centred it on the model, and the in pins'
   amplitude still grows between those windows, so the pair has not fully settled when the window
   opens. The steady-state set-up starts the sensors' motional branches in their steady state but the
   filters from their operating point. This was not mended, and the model has no term for it.

Rejection at the tone's frequency
---------------------------------

vcm's ripple reached the decision harder than the tone
   R1 and R2 return to ground while the op-amp's input and vref sat on vcm, so ripple between vcm and vss
   reached the filter's output with the noise gain, near 9 at 1 MHz, against the tone's gain of 3. The
   rejection bench read -8.3 to -8.8 dB over the corners. The op-amp's input now sits on vcm_quiet, vcm
   through about 1 MOhm and 10 pF in the filter's network, and vref is tied to vcm_quiet in the
   application and drives the comparator's threshold through a follower. The rejection reads 26.8 to
   30.8 dB. In trim mode an NMOS bypass ties vcm_quiet to vcm, where the input is shorted, so the search
   sees vcm's ripple on both of the comparator's inputs alike and finds the node settled right after
   power-up. The follower keeps the threshold low-impedance against the comparator's input pair, which
   moved 25 fC (40 mVpk) to 57 fC (150 mVpk) peak to peak through vref in a phase step at tt, several
   millivolts on a bare 10 pF node. vref itself passes no low-pass, so a trip ramp on vref reads the true
   trip.

A figure at the preamp's output missed the boosted wells
   A boosted well moves the decision stage's own threshold, after the preamp, so the preamp's output at
   A/31 read 105 dB from VTRIM where a slow trip ramp under 100 mV of 1 MHz ripple moved the trip by
   1.05 mV at the comparator (46 dB). The bench takes the transfers to the decision stage's differential
   output instead, 4 mV below the rising trip, where the output is low, the hysteresis branch holds one
   state and the decision stage still amplifies the preamp's output 3 to 12 times. There the transfer from
   VTRIM gave 1.057 mV for the same ripple, and from VDD 0.58 mV against the ramp's 0.46 to 0.53 mV (code
   A/31, fast_hot); the preamp's output had given 1.28 mV there. The bench fails if the decision stage has
   latched (less than twice the preamp's output).

VDD's ripple reached the input at 27 to 33 dB
   A breakdown on the rejection deck, with each block's supply on its own source, put most of it in the
   op-amp. Above its dominant pole the Miller capacitor ties the output stage's gate to the output, so the
   output follows VDD with the op-amp's gain at 1 MHz, f over GBW, which the filter's noise gain of 9 then
   multiplies. An NMOS output stage on a PMOS current source moved the path to the mirror's output
   conductance (28 to 29 dB at tt). An NMOS cascode with the Miller current fed into its source worked at
   tt (50 dB) but left the cascode in triode at fast_hot, where the first stage's output sits at 0.57 V
   under pfet_01v8 loads whose threshold is near 1 V. Each input device is now split along its length and
   the Miller current enters at the split, which needs no headroom.

Little margin on VDD's rejection
   With the split op-amp the channel read 41.7 to 59.9 dB over codes 0, A/31 and B/31 at the three corners,
   close to the 40 dB row at its worst. The output
   device is now 104 um wide against the 80 um that balances the sink's 200 uA, which gave 1.9 dB more and
   costs 0.22 mV of systematic offset at tt, common to both channels and trimmed with the rest. The Miller
   capacitor went with it from 1.15 to 1.35 pF. `make rejection-breakdown` (schematic, the
   rejection deck with each group of blocks on supply nets of its own) then gave 52.4 to 53.3 dB for the
   op-amps and the bias together at code 0. At A/31 and B/31 the largest paths are the comparator with its
   wells (40.4 to 42.6 dB) and the DAC's string, whose boosted tap follows VDD (42.3 to 47.9 dB), and the two
   partly cancel. The channel reads 43.3 to 52.6 dB over the codes and corners.

A split of the supplies by block cut mirrors in two
   With the op-amp's tail reference on vbp in one group and the bias in another, each read 18 dB alone and
   they cancelled to 31 dB together; the comparator's boosted loads and the switch tree's ties did the same.
   The breakdown groups the op-amp with the bias and the comparator with the tree and the well capacitors.

The op-amp rang as a unity follower
   With only the comparator's gate on its output, its inner Miller loop left 4 deg of margin at tt and none
   at slow_cold, and a larger Miller capacitor made it worse. A damping load of about 4 kOhm and 2.9 pF on
   the follower's output gave 51.8 to 57.8 deg over the corners with the 1.35 pF Miller capacitor, which
   keeps 58.1 to 61.9 deg in the filter, and draws no DC current. On the drawn op-amp it became 2 kOhm and
   7.2 pF (below, Follower margin of 44 deg at ss with low passives).

The input's shunt coupled VDD into vcm_quiet
   With the shunt moved to vcm_quiet, VDD reached the input at 51 dB through it alone, since its PMOS sits
   in a well at VDD and its junctions couple VDD's ripple into the 10 pF node. The shunt stays on vcm, and
   the bypass is 40 um wide, about 400 Ohm at ss, -20 C, so the two nodes follow each other within 4 ns in
   trim mode.

VDD rejection 0.46 dB over its row at A/31
   On the drawn blocks the rejection bench read 40.46 dB from VDD at A/31 at slow_cold, 44.53 dB at B/31,
   and 45.37 and 45.73 dB at B/31 at tt and fast_hot (trim path schematic). The breakdown there gave 40.4 dB
   for the comparator with its wells, 46.3 dB for the DAC's string, which partly cancels it, and 44.3 dB for
   the op-amps and the bias, against 52.3 dB for them at code 0. In a scratch run of the slow_cold deck,
   VDD less vbp carried 0.29 % of VDD's ripple at 1 kHz but 3.0 % at 1 MHz, and vbn 3.4 %. Near 1 MHz the
   bias resistor's node is bypassed by its own capacitance, the beta multiplier's loop gain rises and vbp no
   longer follows VDD; 10 pF more on that node took A/31 down to 34.6 dB. The comparator's tails copy vbn,
   and the preamp, unbalanced at full code by the offset that the well trims, turns its tail current's
   ripple into a differential signal. 20 pF from vbp to VDD and 20 pF from vbn to vss, at the channel level
   beside the bias, gave 46.7 dB at A/31 in the scratch runs, but B/31 fell to 43.5 dB. There the op-amps'
   own path adds to the wells'. It is two larger paths that nearly cancel: VDD's ripple couples onto
   vcm_quiet through the op-amps' input gates (2.6 mV for 1 V at slow_cold), and the op-amps pass their own
   supply ripple to their outputs in the opposite sense. 3 pF more on vcm_quiet sets the two equal; 2 and
   4 pF gave 45.3 and 44.4 dB at A/31 and 44.8 and 46.0 dB at B/31 at slow_cold, and 3 pF 44.8 and 45.5 dB.
   The rejection bench now reads 44.91 to 59.34 dB over the codes and corners (57.3 to 59.3 dB at code 0,
   least at A/31 at slow_cold), vcm 29.15 to 33.04 dB against 27.04 to 30.92 dB, and VTRIM is unchanged.
   The comparator with its wells and the string are now the floor, near 46 dB at A/31 at slow_cold alone.
   Each well follows its tap through the tree with about 210 ns at slow_cold, so more capacitance on the
   wells would lower that floor only by slowing their settling against the search's read counts. The
   capacitors cost about 21,500 um2 of MIM a channel, start-up of 2.41 us at slow_cold on the start-up deck
   with them against 0.43 us, and they move vcm_quiet's corner from 14 to 11 kHz.

Benches
-------

The test condition ran at the corner's temperature
   ngspice ignores an option line inside a sourced control script, so `option temp=27` in the search and
   trim scripts did nothing, and at slow_cold and fast_hot the searches and the test-condition trips ran
   at 1.8 V and 3.3 V but at -20 C or 85 C. On fast_hot sample 1 the code-0 trip at the comparator read
   2.80 mV at 85 C against 2.27 mV at 27 C. The benches now set the temperature in the deck's own control
   block ahead of the sourced script, and the reset to the corner brings back the corner's temperature.

The trim bench read its gain with the comparator balanced
   The threshold ramp started at vref = vcm, so the operating point under the gain's .ac could sit part
   way into regeneration, where the comparator's input loads the filter. On fast_hot sample 10 the filter's
   centre read 1343 kHz and the gain 1.93 against 1275 kHz and 2.10 with the comparator latched low, and
   that die's offsets were referred through a gain 8 % low. The ramp now starts 100 mV low.

Trips moved with the time step
   With 40 ns steps and the default trtol, a trip at the comparator moved by up to 0.12 mV against 2 ns
   steps, because the comparator regenerates slowly near its fold and the solver placed the edge coarsely.
   The trip measurements run with trtol=1, which agrees with 2 ns steps within 0.01 mV.

The fastest delay ramp gave no edge at slow_cold
   The curves bench's 5 V/us ramp closed its measure window 16 ns after the ramp, before the output rose.
   Each delay ramp now holds for 100 ns after its end.

The breakdown bench on the extracted comparator
   The breakdown bench reads each comparator's bias current from its input mirror by the schematic's device
   name, which the extraction renames, so `make breakdown` failed once the channel benches took the drawn
   comparator. The target ran with the schematic comparator, as its recorded shares always were, until
   the bench found each probed device by its drain, gate, source and body in the run's netlist. It now runs
   on the drawn blocks, and SCHEMATIC=1 takes every block's schematic.

Channel runs slower by a half
   The follower and the filtered mid-rail made a trim run take about 50 s and a phase run about 220 s,
   against 25 and 143 s. The staged benches now run on KLU, which gave 30 to 33 s and 148 to 172 s on the
   same runs, with trims within 0.0001 mV and phase errors within 0.004 deg of the sparse solver's. KLU
   breaks .noise even where the deck sets klu=0 in its control block, so the model's noise stage and the
   jitter and noise decks run on the sparse solver.

The rejection breakdown stopped on its first transient
   Once the trim path became one level, `make rejection-breakdown` failed at tt and slow_cold with "Timestep
   too small" in the first threshold ramp, where the unsplit deck runs, and its groups put the DAC's string
   with the wells. The split deck failed under KLU alone (the sparse solver ran it), so the breakdown now runs
   on the sparse solver, and it splits the trim path one level down while that is a schematic, with the
   earlier groups for the string, the shifters and the hold. The groups sum to the unsplit deck's figures.

Drawn op-amp, network and bias
------------------------------

Metal1 spacing at the op-amp's input gate bars
   The metal1 pieces that join the input pair's gate bars to their gate lines first came 0.125 um from the
   drain strips they face, under the 0.14 um rule, in seven places. They now start at the gate bars' centre
   line.

Bias taps too far from the core array
   The via pad of xm1's vss riser overhung the tap ring's metal1 and came 0.12 um from the supply sense
   resistor's vss strap, and the core array's middle row lay more than 15 um from a p-tap with only the ring
   around the array (rule LU.2). The riser moved out by 1.2 um, and tap strips now run between the rows.

Bias current 0.7 % lower with xm2 drawn
   The schematic's xm2 was one 128 um finger, which the kit's models, binned by the width of a finger,
   treated with other parameters than xm1's 8 um unit. Drawn as sixteen 8 um fingers it gives 0.7 % less
   current at tt (10.18 to 10.10 uA), 1.0 % less at slow_cold and 0.4 % less at fast_hot. The schematic now
   has the drawn fingers. LVS passed while the schematic still had sixteen supply-sense segments against
   twenty drawn, so the segments were matched to the drawing by hand.

Network switches four times too wide
   The transistor generator takes w per finger, so the network's switches first extracted at four times
   their width. The script passes the total over the finger count.

Magic's via4, labels and grid in the network
   Magic drew no via4 until it was 1.18 um wide with its enclosure, a label on a tap strip moved to the
   contact layer under it, unit centres off the 5 nm grid left metal5 lines 1.595 um wide, and a via4 near a
   plate's edge cut into the MIM's contact array. via4 is now 1.2 um, vss is labelled on plain metal1, the
   MIM unit is 28.7 um on grid pitches, and the vias sit 6 um from each unit's centre.

Coupling across R3
   Metal5 lines over the other capacitor's plates first put 80 fF between out and inn, across R3. Running
   them in the gaps between the rows left 39 fF.

Q of 2.23 with R3 on wide units
   R1, R2 and R3 became 5, 3 and 30 units of one 5.73 um wide res_high_po unit, so that the centre follows
   the sheet resistance and not its gradient. R3's units hold four times the earlier R3's area, and their
   capacitance to the substrate raised the filter's Q from 2.06 to 2.23 and its centre from 1002.7 to
   1012.3 kHz at tt on the schematic. Units 2.85 um wide would keep the earlier response with about 2.5
   times the centre's mismatch, so the wide units stay.

MIM capacitors counted twice in the extraction
   Magic's extraction adds the metal4 over metal3 overlap across each MIM's whole area between its two
   plates, about 4.7 % of the MIM, though the top plate lies between the two metals there (485 fF from a to
   inn beside C2's 10 pF). The network's extracted centre therefore reads 963.2 kHz at tt against 1012.3 kHz
   on the schematic, and the op-amp's Miller capacitor and the comparator's preamp capacitor carry about 4 %
   more than drawn. The channel benches simulate the extraction as Magic gives it, so they see the larger
   capacitors, and nothing was tuned to it.

Channel runs 2.7 times slower on the drawn blocks
   Extracted finger by finger, the op-amp had 83 transistors against 11 in its schematic and the bias 51
   against 15, and with four op-amps in a pair a phase run took about 2.7 times as long. layout/merge.py
   now merges each transistor's parallel fingers into one device with their total width, finger count and
   junction areas, and drops dummies whose every terminal lies on one net. The kit's mismatch scales with
   the total width, so a merged device draws the same spread. The channel runs on the merged netlists, which
   signoff matches against the schematics; a phase and a trim run at tt took 241 CPU-seconds against 216 on
   the schematic blocks.

Channel faults on schematics that no longer reach the benches
   The start-up and input-resistor faults patched the schematics of the bias and the network, which the
   channel benches no longer simulate once the layouts replace them, and a layout patch alone fails LVS
   before any row can see it. The start-up fault now ties the start-up device's gate to vss in the bias's
   schematic and layout alike. The input-resistor fault could not be drawn in the shared resistor array, so
   short_resistor_units draws every unit at half its length in both, which moves the centre near 2 MHz and
   fails the jitter row at 0.77 deg.

VDD rejection of 36 dB at A/31 on the drawn bias
   The first sign-off run on the drawn blocks read 36.2 dB of VDD rejection at A/31 at slow_cold against
   the row's 40 dB, and the breakdown put it in the bias and filter group (38.7 dB, against 48.3 dB at code
   0). With the bias's schematic in its place the same deck read 43.2 dB. The end dummies of the core
   array had their gates tied to the strip beside them, which at four row ends was vbp: about 2 pF of gate
   from vbp to the substrate, so that vbp no longer followed VDD at 1 MHz and every PMOS current carried
   the ripple. The unbalanced comparator at A/31 turns its tail current's ripple into a differential one. A
   5 pF capacitor from vbp to VDD would have given back only 2 dB. The dummies beside vbp and beside the
   resistor's node now have their gates on the substrate tap, and the row reads 40.4 dB at slow_cold, A/31,
   with 45.4 dB at tt and 45.7 dB at fast_hot. The margin is small at slow_cold.

Follower margin of 44 deg at ss with low passives
   `make crossings` on the drawn blocks read 44.4 deg of phase margin for the reference follower at ss,
   -20 C, 1.75 V with low resistors and capacitors, against the row's 45 deg; the drawn op-amp's follower
   loop reached 97 MHz there. A sweep of the damping load on the stability deck gave 46.6 deg with 2.9 kOhm
   and 5 pF and 48.0 deg with 2 kOhm and 7.2 pF, which now damp it; the locked corners read 51.9 to 57.1 deg.

Drawn trim path
---------------

The string's centroid on evenly spaced taps
   With the tree's first level on an even 4.6 um pitch, each string segment had to lie between its own two
   tap lines, and the long coarse segments at the t31 end put the string's resistance-weighted centroid
   20.5 um left of the series resistor's. The taps now follow the array. The segments and the series units
   are placed so that both centroids lie 9.15 um left of the array's centre (each body weighted by its
   length and 0.93 um of head), and each tap line stands in the middle of its link, at least 2.4 um from
   its pair's other line and 1.2 um from the next pair's, so that every line still runs straight from the
   array to the tree's first level in tap order.

Shifters in a row would cross the tap lines
   A row of six shifters and the hold stage along the tree would have run each shifter's q and qb
   vertically past the other levels and the tap lines to reach its own level. The shifters stand in a
   column on the trim rail beside the tree instead, each beside its own level, so that q and qb run
   straight onto that level's gate buses and nowhere near a tap or well line.

Thick-oxide n-wells 2 um from any other n-well
   Magic spaces an n-well that holds g5v0d10v5 devices 2.0 um from every other n-well (nwell.8), whatever
   their potentials, and a thick-oxide well may hold no low-voltage tap (diff/tap.21). This set the
   floorplan. The tree's well on its own net lies 3.2 um below the array's VDD well and 2.5 um from the
   shifters' VTRIM well, the shifters' core-level PMOS sit in a separate VDD strip on the column's far
   side, and the tree's taps and the column's VTRIM taps are MV taps, which need 0.33 um of well
   (diff/tap.19), so the column's strips stop 0.6 um inside their wells.

P-diffusion 15 um from a tap in the tree
   The tree's well first had one tap, beside the well pair, and 133 of its p-diffusions lay more than
   15 um from it (LU.3). A tap strip now runs under each level and above the demux, and the hold stage's
   0.42/20 pull-up has a second tap at its far end.

Well capacitors beyond the generator's size
   The kit's MIM generator stops at 30 um, and the two 2.9 pF well capacitors are 38 by 38 um. Each is
   drawn as one mimcap with its contact, which extracts as w = l = 38. Metal4 painted over the contact as
   well broke it (capm.4, capm.7), so the top plate is the contact's own metal4 and the straps to the well
   lines only overlap its edge. The extracted wells carry 190 fF of wiring each, 181 fF of it to VDD, which
   is mostly Magic's metal4 over metal3 count across the MIMs noted under the network.

Notches at via pads on the tree and the shifters
   Via pads 0.32 and 0.38 um wide on 0.3 um lines left notches under the 0.14 um metal1 and 0.3 um metal3
   spacing where two pads of one net sat close, at the tree's narrowest drain pair and on the shifters'
   tracks. The drain joins are 0.32 um and the tracks 0.38 um wide.

Substrate strip too close to the 5 V nmos's hvi
   In each of the six shifter rows the column's substrate strip, a thin-oxide tap, stood 0.17 um from the
   hvi of the pull-down beside it, under the 0.18 um of the kit's rule diff/tap.23 (75/20 to diffusion or
   tap that it does not mark). The sign-off's DRC passed that layout, since neither the kit's KLayout deck
   that it runs nor Magic's full rules flag the spacing. The strip and its vss rail moved 0.1 um left, to
   0.27 um, and tests/test_layout_rules.py now checks the rule on every drawn block.

LVS found the hold pull-up's gate on vtrim
   The first layout took xhold_up's gate to vtrim. The schematic has it on vss, so that the long device is
   always on and the hold stage is ratioed against it, and the gate now runs to the vss rail.

Channel runs slower on the drawn trim path
   The first timing of phase_unequal at tt with no mismatch draws gave 204.3 s on tp_trim's merged
   extraction against 146.6 s on its schematic, but the two ran under different loads on the machine's
   shared cores. Run side by side under the same load, the phase steps took 119.8 s against 111.4 s and
   the trim bench at slow_cold 33.0 s against 31.4 s, about 7 % and 5 % more, for the same codes, a trim
   residual 0.2 uV apart and phase errors within 0.0014 deg. The extraction holds 1121 wiring capacitors
   beside its 212 devices, and no fingers to merge, since every device of the trim path has one.

Well B lags its tap at the reads after a bridge
   A search at slow_cold on the extracted trim path (trim bench, sample 3, whose offset of -0.006 mV sent it
   up well B from B/26 and B/13 down to B/0) was rerun with the wells, the taps and the code saved. After a
   step down from a bridge code the well still sat 2.1 to 3.3 mV above its tap at the read 0.8 us later,
   about 0.4 of the local step (7.7 mV of well between B/13 and B/12), so the trip read there is high by
   about 0.2 mV at the channel input on a slow_cold die. After a step without a bridge it sat within 0.5 to
   1.7 mV, and after the jumps to B/26 and B/13, which wait 12 clocks, within 0.9 and 3.3 mV. The same die
   on the schematic trim path, with its wire estimates, lagged by up to 5.6 mV, so the extraction settles
   faster than the estimate. The lag errs towards a low read on well B, so the search can stop one code
   further down; the residual rows hold with it, and the settle counts were not changed.
