Design review
=============

The plan was reviewed before design work began, and a second set of cases was raised against the plan
later. The table keeps each case that held, the fix that the design carries, and the bench or test that
covers it. The first two tables' figures come from schematic runs of the design as it stood when each case
was closed, and each later section names the run that its figures come from.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Long-channel PMOS loads in a boosted well put 2.0 to 2.06 V across gate and drain at slow_cold with
       the well at code 31.
     - Breaks oxide_stress
     - Decision-stage loads of L = 0.15 um, whose boosted Vsg is about 1.06 V.
     - stress bench at every corner, fuse code 31 on each well: 1.85 V worst, at fast_hot.
   * - R2
     - A mid-rail series transmission gate at ss, -20 C, 1.75 V runs from 150 Ohm to 24 kOhm over the
       swing and moves the 150 mVpk crossing by 4.5 deg.
     - Breaks phase_error_unequal
     - The channel input sits at 0 V DC with R2 returned to vss, and the series switch is a 14 um
       nfet_01v8 with its gate at VDD. Its R_on is 47 to 66 Ohm over +-150 mV at all three corners.
     - phase_unequal at slow_cold: 1.10 deg worst. The filter characterisation deck sweeps R_on.
   * - R3
     - R2's return current on the shared 100 Ohm vcm puts a copy of the reference tone on the sensing
       channel.
     - Breaks phase_error_unequal
     - R2 returns to vss, so vcm carries only gate current in normal mode.
     - phase_unequal, 0 deg step, shared 100 Ohm vcm (within the 1.10 deg worst of the row).
   * - R4
     - Budgets set at the typical gain miss the residual and unequal-phase rows at the passive corners,
       where the gain falls towards 2.
     - Breaks residual_offset_held, phase_error_unequal
     - Offsets are measured at the comparator input and referred by each corner's own gain, which the trim
       bench prints. The taps are not graded yet (listed as dac_grading).
     - trim bench: gain 1.96 to 3.03 over the corners and samples, residual held 0.745 mV worst at
       slow_cold.
   * - R5
     - With VDD first, a switch-tree n-well on VTRIM is forward-biased from the taps.
     - Breaks the function
     - The tree's n-well is taken from max(VDD, VTRIM) by two cross-gated g5v0d10v5 PMOS.
     - stress bench prints trim_pin_vdd_first_ua, 22.6 to 43.2 uA over the corners, the string's
       resistive current with no diode current.
   * - R6
     - With VTRIM first, floating shifter outputs let a well reach 2 V over unbiased load nodes.
     - Costs margin on oxide_stress
     - A clamp on the trim rail holds every shifter at code 0 while hold is high. hold comes from a
       ratioed stage on the trim rail that is high unless bias_ok pulls it down, and bias_ok is low until
       VDD is above about 1.4 V and the bias runs. The logic holds code 0 in reset.
     - stress bench, VTRIM first on 1 us and 100 us ramps with fuse code 31 on each well (within the
       1.85 V worst of the row).
   * - R7
     - One settle count for entry and steps samples the filter's ringing after trim entry.
     - Breaks main and phase rows
     - An entry wait of 64 clocks and a step wait of 4 clocks.
     - main bench with the tone on at trim entry, 0.317 deg at tt; logic bench cases with ringing.
   * - R8
     - At the well B ends, a search stops at B/30 with sat clear for an offset beyond range, and a noise
       latched high at code 0 runs B off its low end.
     - Breaks the function
     - B/31 is checked after the entry wait and stops with sat if high; B/0 without a rise is code 0 with
       sat clear. Beyond the plan, an output still high after the return to B/31 also stops with sat,
       because the offset is then inside the hysteresis of the range end.
     - logic bench: beyond-B, B-end band and B/0 cases.
   * - R9
     - The sensor's 5 to 8 us time constant makes each phase step long.
     - Costs margin on the 30 min aim
     - Each phase step starts from the sensor's steady state: node voltages by .ic and the motional
       current and inductor voltage by sources that let go after 1 ns, all from an .ac phasor.
     - run times in the README (phase runs about 300 s each).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Jitter integrated to the comparator's small-signal bandwidth at the trip collapses with the
       regenerative gain, so a noisy comparator passes.
     - Breaks jitter
     - The jitter bench takes the noise at the preamp's outputs, ahead of regeneration, refers it to the
       comparator's input and integrates to pi/2 times the preamp's own -3 dB bandwidth. The preamp's band
       was narrowed to about 20 MHz with a 580 fF capacitor, which brought fast_hot from 0.66 to 0.36 deg in two signoff sim runs of the jitter bench.
     - jitter bench at every corner: 0.356 deg worst, at fast_hot.
   * - S2
     - Nothing in the main bench loads the fuse pins from sdo, so a channel pair passes with the trim
       discarded.
     - Breaks main_typical as a proof
     - A tester model in the same d_cosim captures each channel's sdo frame and drives that channel's fuse
       pins, and the two vref pins sit 9 mV either side of vcm throughout.
     - main bench, which prints the codes that each channel found. With the search never started, the
       same pair read 6.17 deg at tt (a single run outside CI, schematic), against 0.317 deg trimmed.

Review of the first landing
---------------------------

The whole channel on schematics was read again once every row was met, and its weakest places were raised
as cases with their fixes. Figures in the last column are from the sign-off run on commit 949599c
(comparator extracted, other blocks schematic) unless the cell names another run. Cases L4, L5 and L8 were
taken up again by L17, L13 and L22 below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A pair's phase error is a fixed difference between its channels, mostly the filters' phase at
       1 MHz. The two beta multipliers set currents 11 to 16 % apart, and the op-amp's GBW pulls the
       filter's centre by that. The spread over ten samples was 0.70 deg at tt and 0.73 deg at slow_cold.
     - Costs margin on the phase rows, breaks the stretch row on some draws
     - Beta multiplier with k = 16, long devices and about 0.19 V on its resistor; op-amp tail from a
       local diode fed from vbp through matched units; input pair gm doubled for a smaller pull; filter
       re-centred.
     - ``make breakdown`` and ``make spread`` (figures in the characterisation's section on the phase spread);
       phase_equal 0.371 deg worst.
   * - L2
     - Equal taps spend the largest steps where the untrimmed offsets lie, and the residual at test was
       0.41 mV.
     - Costs margin on residual_offset_test, misses the stretch row
     - Graded taps with steps of 0.30 to 0.50 mV at the comparator up to code 26 and five coarse codes
       above. Each well has 2.9 pF more against the switch tree's gate kicks.
     - trim bench, 20 samples at each corner: residual at test 0.130 mV worst, held 0.257 mV, range
       9.23 mV least.
   * - L3
     - The stress row's worst is VDD across an ordinary inverter, so it cannot show the boosted loads'
       margin.
     - Hides margin on oxide_stress
     - The stress bench also prints boost_peak_v, the boosted loads' own peak with its device and sequence.
     - stress bench: boost_peak_v 1.752 V worst, source to body with VTRIM first on the 100 us ramp at
       slow_cold.
   * - L4
     - Leaving trim mode rings the sensor for tens of us.
     - Costs accuracy only after a trim
     - The tester waits five sensor time constants after trim mode before it reads a phase. With R2 open
       in trim mode the filter's input node now sits at mid-rail, so the kick at exit is larger.
     - main bench window; the datasheet's trim procedure (step 8) asked for an 80 us wait, which L17
       replaced with 20 us.
   * - L5
     - The read at code 0 missed a near-zero offset on ss dies, which took the wrong well.
     - Breaks residual_offset_test on ss dies
     - Entry wait of 84 clocks, a 12-clock read at code 0, 5-clock reads at the fine codes. The test rows
       hold on each process corner's die.
     - trim bench at every corner: no wrong-well pick in 60 runs.
   * - L6
     - The comparator-alone row referred the noise through the nominal gain of 3 and read it at a trip of
       loop gain 1.
     - Row ill-defined
     - The locked row reads the noise ahead of regeneration, biased by tp_bias, through a gain of 2.
     - noise bench of signoff/tp_comparator.toml on the extracted comparator.
   * - L7
     - A fault in both filters moves the model and the transistors together, and an empty model can agree.
     - The model fault is not caught
     - Aim the model-moving fault at the jitter row, and compare a case with large known terms.
     - model bench: agree_deg 0.039 to 0.084 deg over the six runs of the sign-off run named in the README,
       with the known case at -0.36 to -1.73 deg. Fed the same parameter files, a model without its delay
       terms missed by 0.579 deg and one without its filter by up to 2.21 deg. The fault
       short_resistor_units (every filter resistor at half length in the drawn network's schematic and
       layout) fails the jitter row at 0.77 deg. Its forerunner, narrow_input_resistor, patched the network's
       schematic, which the drawn network replaced.
   * - L8
     - CI time with the drawn comparator, the model and the new faults passes the 30 minute aim and may
       run on 2 cores.
     - Costs margin on CI time
     - A budget of 11,000 CPU-seconds. Coarser time steps on the phase steps and the slow stress ramps,
       trim transients that stop when the search ends, phase searches that stop once both channels leave
       trim mode.
     - run times in the README: about 6,500 CPU-seconds for the channel's sign-off run with the model bench
       (837) and the flow (about 280), and 7,679 to 8,642 for the whole of .ci/run on a clean clone.
   * - L9
     - On the extracted netlist the devices are renumbered, and only labelled nets can be probed under a
       layout fault.
     - Breaks the stress figure for a reason that is no stress
     - The stress bench picks the boosted loads by their body nets, and pre_n, pre_p, dec_a, dec_b and buf
       are labelled on metal in the top cell.
     - stress bench on the extracted comparator at every corner; the one-well layout fault.
   * - L10
     - Two channels trimming on one mid-rail source step each other: at 1 kOhm one channel stopped at
       B/20 against about B/6, and main read 1.79 deg at tt.
     - Breaks main and the phase rows with a realistic mid-rail source
     - R2's return opens in trim mode, so the shorted input draws no current from vcm, and the search
       confirms a high before it stops.
     - row main_shared_mid_rail: 0.984 deg at tt with the source at 1 kOhm.

Review of the rejection, trim range and datasheet
-------------------------------------------------

A reading of the signed-off channel against a real chip's supplies, mid-rail and tester raised cases L11 to
L17, and the plan for their fixes raised L18 to L22. Figures are from the sign-off run named in the README's
results (comparator extracted, other blocks schematic) unless the cell names a make target, whose run the
characterisation (doc/characterisation.rst) records.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L11
     - Ripple between vcm and vss reached the decision with the filter's noise gain, near 9 at 1 MHz, against
       the tone's 3, because R1 and R2 return to ground while the op-amp's input and vref sat on vcm. The
       rejection read -8.3 to -8.8 dB, and 1 mVpk at 1 MHz on vcm gave 4.44 deg on phase_unequal at tt.
     - Breaks the phase rows with a realistic mid-rail
     - The op-amp's input sits on vcm_quiet, vcm through about 1.14 MOhm and 10 pF, and vref is tied to
       vcm_quiet and drives the comparator's threshold through a follower. The datasheet gives the rejection
       and a limit on vcm ripple.
     - row rejection_vcm: 26.8 dB worst (fast_hot). ``make ripple``: worst 0.432 deg at tt and 0.888 deg at slow_cold with 1 mVpk on vcm, against 0.372 and 0.828 deg without. Fault raw_mid_rail fails the
       row at -9.9 dB.
   * - L12
     - 30 mVpk at 1 MHz on VDD raised phase_unequal from 0.70 to 2.47 deg at slow_cold, about 27 dB of
       rejection, most of it through the op-amp, whose output followed VDD above its dominant pole.
     - Costs most of the margin on phase_error_unequal
     - Each input device of the op-amp is split along its length and the Miller current enters at the split; a
       104 um output device and 1.35 pF. ``make rejection-breakdown`` splits the rest by block.
     - row rejection_vdd: 43.3 dB worst (slow_cold, A/31); rejection_vtrim 45.8 dB worst. ``make ripple``:
       worst 0.482 deg at tt and 0.906 deg at slow_cold with 30 mVpk on VDD.
   * - L13
     - Codes 1 to 26 stepped 0.1 to 0.17 mV at the input, about 3.5 mV in all, and five coarse codes of about
       1.2 mV took the rest, so a systematic offset of 3.5 to 6 mV trimmed to 1 to 2 mV with sat clear.
     - The trim range was usable only to about 3.5 mV
     - Taps graded for fine steps out to 6.5 mV at the input on every process die, five coarse codes beyond
       6 mV. The steps reached 0.57 mV at the input on the slow_cold and fast_hot dies of commit 0af596b, and 0.58 mV on the slow_cold dies of the drawn blocks (signoff/pending). Reads wait 7 clocks at the fine codes, 8 at the coarse and 12 after well B's jumps
       and long bridges.
     - row residual_offset_range (1, 3, 5 and 5.8 mV of either sign on vref during the search, one die a
       corner): 0.321 mV worst. The stretch row on the residual at test is missed at 0.317 mV
       (signoff/pending).
   * - L14
     - The two filters' R and C track only as well as the two macros' placement lets them, which no mismatch
       draw shows.
     - An error no bench shows
     - The datasheet gives the model's sensitivity and the placement rules: adjacent, same orientation, away
       from heat.
     - ``make placement`` on the sign-off run's model runs: up to 0.24 deg per 0.1 % of RC and 0.12 deg per K,
       at tt.
   * - L15
     - VTRIM was described as a trim rail only, though the level shifters and their clamp live on it and
       without it the fused code does nothing.
     - Ships untrimmed parts
     - The datasheet names VTRIM a permanent supply with its tolerance, current and what happens without it.
     - datasheet, Trim rail: about 12 uA a channel (power bench), 22 to 42 uA back-fed for two channels with
       vdd first (stress bench).
   * - L16
     - The trim clock had no range, and main's window was fixed in time.
     - A tester's clock other than 10 MHz is untested
     - main's reset, start, window and bound follow the clock period; the clock may stop after both searches.
     - ``make clock``: main at 1 MHz 0.540 deg, with the clock stopped 0.547 deg, against 0.547 deg at 10 MHz (tt).
   * - L17
     - main read its window while the sensing tone still settled from the trim exit (31 to 43 mVpk across the
       window), the datasheet asked for 80 us, and the 1 kOhm mid-rail ran at tt only.
     - main's figure was neither settled nor at the datasheet's condition
     - The series switch closes 3.6 to 6.3 us after trim falls, once node a has discharged, with a dummy load
       on the sensor while it is open. main reads ten cycles 20 us after the later exit, the datasheet's wait.
       main_shared_mid_rail runs at every corner.
     - main: 0.975 deg worst, tones 39.4 to 40.3 and 150.0 to 150.7 mVpk across the window;
       main_shared_mid_rail 0.975 deg worst; ``make exit``: within 0.05 deg after 14.5 to 20 us, ring with the
       tone off 0.036 to 0.083 mV.
   * - L18
     - A low-pass on the comparator's reference would lag every vref ramp, so the trips, the tester's check and
       an offset added for a bench read wrong.
     - Rows would read wrong
     - vref passes no low-pass (the follower is on vref itself), and the systematic offset is applied from the
       operating point on.
     - trim bench and residual_offset_range at every corner; the datasheet's trip check on vref.
   * - L19
     - With a filtered node on the op-amp's input and the reference, vcm's ripple would pass the trim-mode
       filter, and at power-up the node would still be settling at the first read.
     - Breaks residual_offset_test with a rippling or just-powered mid-rail
     - A 40/0.15 NMOS ties vcm_quiet to vcm while trim is high, so the shorted input, the op-amp's input and
       the reference are one node in trim mode.
     - ``make powerup``: start three clocks after the supplies, every probed node within 0.0051 mV of a run on
       steady supplies at the first read, main 0.550 deg.
   * - L20
     - The comparator's input pair moves 25 to 40 fC at each decision, a millivolt on a bare RC node; the phase
       steps start from a DC point and cannot see a node that builds over microseconds.
     - A hidden phase error
     - The follower keeps the threshold low-impedance, and the op-amp and the comparator do not share the
       high-impedance node. The ripple runs begin the steps after a 50 us lead-in, from the periodic state.
     - ``make ripple-lead``: worst 0.444 deg at tt and 0.854 deg at slow_cold with ripple, against 0.339 and 0.780 deg without, the same rise as from the DC point.
   * - L21
     - A rejection at the decision nodes of a latched comparator is meaningless, one at the preamp at code 0
       misses the boosted well, and one ripple phase can read near zero.
     - The rows could pass a channel that fails
     - The rejection bench reads the decision stage's differential output 4 mV below the rising trip, fails if
       that stage has latched, and runs codes 0, A/31 and B/31; VDD and VTRIM with a quiet mid-rail; the ripple
       runs take two ripple phases 90 deg apart.
     - rejection bench at every corner (decision stage gain 3.4 to 11.7 over the preamp's); ``make ripple``.
   * - L22
     - main read after an 80 us wait, the systematic-offset row on 20 dies and the extracted blocks would pass
       the 11,000 CPU-second budget.
     - CI past its budget on 2 cores
     - The trim exit no longer rings the sensor, so main waits 20 us; the systematic-offset row runs one die a
       corner; each new run was priced before it was added.
     - Characterisation, Run time: about 8,190 CPU-seconds summed over the sign-off run's benches, eight runs on eight threads. A clean-clone .ci/run on a machine loaded twice over used 12,979.

L11 to L22 on the drawn blocks
------------------------------

The op-amp, the filter's network and the bias are now drawn, and every channel bench runs on their
extracted netlists. The table names the run on these blocks that shows each case still holds, or says that
none was made. The CI run is `.ci/run` on a clean clone of commit 480d956.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Case
     - Run on the drawn blocks
   * - L11
     - CI run, row rejection_vcm: 27.0 dB worst (fast_hot). Fault raw_mid_rail caught. ``make ripple`` was not
       rerun on the drawn blocks.
   * - L12
     - CI run, rows rejection_vdd 40.4 dB (slow_cold, A/31) and rejection_vtrim 46.7 dB (fast_hot), after the
       bias's dummies beside vbp moved their gates to the substrate (design notes). ``make ripple`` was not
       rerun.
   * - L13
     - CI run, row residual_offset_range 0.322 mV worst and residual_offset_test 0.311 mV; the stretch row
       stays missed (signoff/pending).
   * - L14
     - ``make placement`` on the CI run's model runs: up to 0.24 deg per 0.1 % of RC and 0.12 deg per K at
       tt.
   * - L15
     - CI run, power bench: 0.041 mW from the trim rail, about 12 uA a channel; stress bench 22.4 to 42.3 uA
       back-fed with vdd first.
   * - L16
     - ``make clock`` was not rerun on the drawn blocks; main reads on the clock's period in the CI run.
   * - L17
     - CI run, main 0.956 deg worst with tones 39.4 to 40.3 and 150.1 to 150.5 mVpk across the window, and
       main_shared_mid_rail 0.956 deg worst. ``make exit`` was not rerun.
   * - L18
     - CI run, trim and trim_offset benches at every corner.
   * - L19
     - ``make powerup`` was not rerun on the drawn blocks.
   * - L20
     - CI run, row follower_stability 52.0 deg worst at the locked corners; ``make crossings`` 48.1 deg worst, at ss, -20 C, 1.75 V with low resistors and capacitors.
       ``make ripple-lead`` was not rerun.
   * - L21
     - CI run, rejection bench at every corner.
   * - L22
     - CI run: 8,983 CPU-seconds for the whole of .ci/run, alone on 8 threads, with the four drawn blocks
       extracted and their fingers merged (Characterisation, Run time).

The drawn trim path and the repairs of the drawn filter and bias
----------------------------------------------------------------

The review of the drawn filter and bias, and of the plan for the drawn trim path and the macro, raised L23 to
L30, and L31 is a gap in the datasheet. The CI run is ``.ci/run`` on a clean clone of commit c98bf3b, with
every block drawn and extracted but the input switch, the output hold and the channel's own capacitors, which
are schematics until the macro is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L23
     - The DAC's top sat 1.7 mV under its limit on the schematic (0.6583 V above VDD at the worst of 30 draws at
       slow_cold with 1.75 V and 3.4 V), and the series resistor's eight long units held 2.1 % of their
       resistance in heads against the string's 12.5 %, so the ratio followed temperature.
     - Costs margin on dac_top
     - The series resistor is 47 units of 6.73 um, the string's mean segment length, so that heads and bodies
       share the string's proportions, and the top sits 0.395 of the way to VTRIM. The worst draw on the
       schematic moved from 0.6585 to 0.6521 V and now reads the same at all three temperatures.
     - CI run, tp_trim's row dac_top on the extraction, ten draws at each corner: 0.6535 V worst against
       0.66; trim_range 8.954 mV worst against 6.
   * - L24
     - Supply straps over the filter's network couple VDD onto vcm_quiet and the op-amps' inputs.
     - Breaks rejection_vdd on the macro
     - Only vss crosses the network and runs along vcm_quiet, the op-amps' inputs and vref.
     - Not built yet: the macro is the next layout (signoff/pending, tp_channel).
   * - L25
     - With tp_channel listed alone, the stability and start-up decks lose their cells.
     - Breaks stability and startup on the macro
     - The drawn leaves stay listed beside the macro.
     - Not built yet: the macro.
   * - L26
     - The channel's faults would patch schematics that the macro's extraction ignores.
     - Hides a failure
     - Faults patch layout and schematic alike; probed nets labelled in the macro's top cell.
     - Not built yet: the macro.
   * - L27
     - A hysteresis select that scaled the whole hysteresis current would move the trimmed rising trip.
     - Breaks residual_offset_test in one setting
     - The select changes only the falling trip.
     - Not built yet: the modes come after the macro.
   * - L28
     - The pair's phase spread read 0.376 deg over ten slow_cold dies on commit 480d956, past the 0.33 deg aim,
       and the rise was not traced.
     - Costs margin on both phase rows
     - Traced, no mend needed: no drawn block raised it. ``make spread-blocks`` on commit e7fab88 read 0.224 deg
       with every block drawn and 0.209 to 0.464 deg with the network's, the bias's or the op-amp's schematic
       in its place; twenty all-drawn slow_cold dies read 0.190 deg, and the thirty with 480d956's ten 0.268
       deg. ``make breakdown`` on the drawn blocks puts the largest share on the comparators' delay
       difference (0.226 deg sigma), from their decision loads and bias mirror (``make comparator-delay``).
     - ``make spread-blocks``, ``make breakdown``, ``make comparator-delay`` (doc/characterisation.rst, Phase
       spread of a pair).
   * - L29
     - VDD rejection was met by 0.43 dB at slow_cold on A/31. Near 1 MHz the bias resistor's node is bypassed
       by its own capacitance and vbp carried 3.0 % of VDD's ripple, which moved the comparator's tail current.
     - A row met by less than its run-to-run change
     - 20 pF from vbp to VDD and from vbn to vss beside the bias, and 3 pF more on vcm_quiet, which balances
       two op-amp paths that nearly cancel. Start-up rose from 0.43 to about 2.4 us, against 10.
     - CI run, rejection_vdd 44.84 dB worst (was 40.43), rejection_vcm 29.15 dB, rejection_vtrim 46.81 dB;
       ``make rejection-breakdown``. The worst over the three codes rose from 45.37 to 47.75 dB at tt, 40.46
       to 44.84 dB at slow_cold and 45.73 to 49.09 dB at fast_hot, so every corner now clears the row by at
       least 4.8 dB, though tt gained 2.4 dB rather than 3.
   * - L30
     - For 3.6 to 6.3 us after trim fell, while the series switch was still open, out toggled at about
       0.57 MHz as the filter rang: four rising edges at slow_cold with the tone off.
     - An integrator's timer counts false edges
     - An output hold in tp_channel passes the comparator's output in trim mode, holds out low from trim's
       fall, and releases it once the switch has closed and the comparator's output has been low. It adds
       0.14 ns at slow_cold, the same in both channels.
     - ``make exit`` at three corners with the tone off and on: no edge of out between trim's fall and the
       switch closing; CI run, main at every corner: out neither rose nor fell in either channel between trim's fall and the switch closing, 0.579 to 1.003 deg.
   * - L31
     - The datasheet gave no normal-mode start-up, yet out stays low until vcm_quiet charges and the phase
       then settles with it.
     - Misleads a user
     - Normal operation states the wait, and the bias start-up is defined.
     - Documents only, no run.
