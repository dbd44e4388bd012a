turn-phase datasheet
====================

turn-phase is a phase-readout channel for flexural-plate-wave sensors, delivered as a hard macro
(tp_channel) with its trim-search logic (trim_search). A multiple-feedback band-pass filter centred at
1 MHz takes the sensor's tone at its 0 V level, and a continuous-time comparator squares the filtered tone
against the mid-rail, so that the output's rising edge carries the tone's phase. A chip holds two
channels, one on the sensing port and one on the reference port, and its timer reads the phase difference
of their rising edges.

The comparator's rising-trip offset is trimmed once at test. Its decision stage has diode-connected and
cross-coupled PMOS loads in two separate n-wells. A resistor-string DAC on the 3.3 V trim rail raises one
of the wells above VDD, which raises that load's threshold and moves the trip. trim_search finds the well
and a 5-bit code with the input shorted to mid-rail, shifts them out, and the chip's fuses hold them from
then on.

Pins
----

tp_channel:

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 62

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     -
     - core supply, 1.75 to 1.85 V
   * - vtrim
     - supply
     -
     - trim rail, 3.2 to 3.4 V, a permanent supply for the DAC, the well switches, the level shifters and
       their clamp
   * - vcm
     - input
     - analog
     - mid-rail reference, shared by both channels
   * - vcm_quiet
     - output
     - analog
     - the channel's filtered mid-rail, vcm through about 1.14 MOhm and 13 pF, tied to vcm in trim mode
   * - vref
     - input
     - analog
     - comparator threshold through a follower, tied to vcm_quiet at the macro in the application and
       brought out for the trip check at test
   * - in
     - input
     - analog
     - sensor port, 0 V DC through the filter's input resistors
   * - out
     - output
     - VDD
     - squared tone, phase on the rising edge, drives one standard-cell input and 20 fF. It follows the
       comparator in trim mode and is held low from trim's fall until the series switch has closed
   * - trim
     - input
     - VDD
     - high in trim mode, which opens the input, shorts the filter's input to vcm, ties vcm_quiet to vcm
       and opens R2's return
   * - sel
     - input
     - VDD
     - well select, high for well B (raises the rising trip), low for well A (lowers it)
   * - b4 to b0
     - input
     - VDD
     - 5-bit trim code, b4 the most significant bit, code 0 leaves both wells at VDD

trim_search, one per channel, in the chip's standard-cell area:

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - test clock, 1 to 10 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, holds sel and the code at 0
   * - start
     - input
     - a rising edge starts a search (synchronised inside)
   * - cmp
     - input
     - the channel's out (synchronised inside by two flip-flops)
   * - fuse_sel, fuse_code[4:0]
     - input
     - fuse values, passed to sel and the code while no search runs
   * - trim, sel, code[4:0]
     - output
     - to the macro's trim, sel and b4 to b0 pins
   * - busy
     - output
     - high from the start of a search until its frame has been shifted out
   * - done
     - output
     - high for the seven clocks of the frame
   * - sdo
     - output
     - the frame, one bit a clock

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Least
     - Typical
     - Greatest
     - Unit
   * - Core supply vdd
     - 1.75
     - 1.8
     - 1.85
     - V
   * - Trim rail vtrim
     - 3.2
     - 3.3
     - 3.4
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - vcm, from a source of at most 1 kOhm
     -
     - vdd/2
     -
     - V
   * - Tone at in, 1 MHz
     - 20
     -
     - 150
     - mVpk
   * - Trim clock
     - 1
     - 10
     - 10
     - MHz
   * - Ripple near 1 MHz on vcm, against vss
     -
     -
     - 5.0
     - mVpk
   * - Ripple near 1 MHz on vdd, vcm quiet
     -
     -
     - 30
     - mVpk
   * - Ripple near 1 MHz on vdd, vcm divided from vdd
     -
     -
     - 8.3
     - mVpk
   * - Ripple near 1 MHz on vtrim
     -
     -
     - 38
     - mVpk

The ripple limits are those that move one channel's edge by at most 0.25 deg at 40 mVpk, which is 0.175 mVpk
at the input in quadrature with the tone, through the worst rejection over the corners (see Supply and
mid-rail ripple). vtrim must stay within its range whenever the channel reads a phase.

The sensor is a flexural-plate-wave device with a series resonance at 1 MHz (Butterworth-Van Dyke model
with 1 kOhm, 7.96 mH and 3.18 pF in its motional branch and 20 pF on each port). Its motional branch
settles with a time constant of about 16 us.

Normal operation
----------------

With trim low, the series switch passes the tone at in to the filter at its 0 V level. The filter (R1
10.35 kOhm, R2 6.21 kOhm, R3 62.10 kOhm, C1 = C2 = 10 pF around a two-stage Miller op-amp) is centred at
1 MHz with a Q of 2.2 and a gain of 3.3 at typical, and its output f swings about the channel's filtered
mid-rail, vcm_quiet. R1 and R2 return to ground, so ripple on the op-amp's reference input would reach f
with the filter's noise gain, near 9 at 1 MHz, against the tone's 3. That input therefore sits on
vcm_quiet, vcm through an 11 kHz low-pass that draws no DC current, and vref, tied to vcm_quiet, sets the
comparator's threshold through a follower that holds it against the charge that the comparator's input pair
moves at each decision. The comparator's rising trip on f against that threshold, held at the fused code,
makes out rise once a cycle. The rising edge follows the
tone's rising crossing of the channel's offset by the filter's phase and the comparator's delay, both
common to the two channels of a chip. The timer reads the phase difference of the two channels' rising
edges. The comparator has hysteresis at its input, so the falling edge carries no phase.

After power-up with trim low, out stays low until vcm_quiet has charged far enough for the op-amps to
follow it, since their input range does not reach down to ground, and the channel's phase then settles as
vcm_quiet approaches vcm. Read a phase only once vcm_quiet (1.14 MOhm and 13 pF) and the sensor have both
settled.

The filter's centre moves with the resistors and capacitors of the process corner (957 kHz at tt, 771 kHz
at slow_cold and 1217 kHz at fast_hot in the curves run, extracted), so its gain at 1 MHz falls from 3.14 to
2.13 and 2.38 there and its phase at
1 MHz moves by about 45 deg. The phase rows hold because the two channels move together.

Electrical characteristics
--------------------------

Figures are from the turnphase sign-off in `.ci/run` on the design of this release, which ended SIGNOFF
PASS, unless the source names another run. Extracted means the extracted layouts of the comparator, the
op-amp, the filter's network, the bias and the trim path, with the input switch, the output hold and the
channel's own capacitors as schematics, which is how every channel bench runs (CI run on commit c98bf3b). The curves run is `make curves` on the same circuits. Limits are the specification's, except the rejection, follower and systematic-offset
rows, which are the design's own. Phase and trim figures are the worst over the typical, slow_cold (ss,
-20 C, 1.75 V) and fast_hot (ff, 85 C, 1.85 V) corners with 2 fixed mismatch samples a corner for phase and
20 for trim.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 8 28

   * - Characteristic
     - Worst
     - Limit
     - Unit
     - Source
   * - Phase-difference error, -90 to 90 deg in 45 deg steps, both inputs 100 mVpk, trimmed
     - 0.452
     - 2.0
     - deg
     - extracted, slow_cold
   * - The same at typical
     - 0.320
     - 1.0 (stretch)
     - deg
     - extracted
   * - Phase-difference error, 40 mVpk against 150 mVpk in both orders
     - 0.953
     - 3.5
     - deg
     - extracted, slow_cold
   * - Whole circuit, trim logic live, +45 deg at 40 and 150 mVpk, read 20 us after trim
     - 1.003
     - 3.5
     - deg
     - extracted, slow_cold
   * - The same with a 1 kOhm mid-rail source
     - 1.003
     - 3.5
     - deg
     - extracted, slow_cold
   * - Edge jitter at 20 mVpk (estimate from .noise at the trip point)
     - 0.228
     - 0.5
     - deg rms
     - extracted, fast_hot
   * - Residual rising-trip offset at the input after trim, at 1.8 V and 27 C
     - 0.283
     - 0.5 (0.25 stretch, missed)
     - mV
     - extracted, fast_hot die
   * - Residual with a systematic offset of 1 to 5.8 mV of either sign during the search
     - 0.292
     - 0.5
     - mV
     - extracted, slow_cold die
   * - Residual offset with the code held at the corner
     - 0.524
     - 1.2
     - mV
     - extracted, slow_cold
   * - Trim range at the input, smaller well
     - 8.95
     - at least 6
     - mV
     - extracted, tt
   * - Untrimmed offset at the input, one sigma at 1.8 V and 27 C
     - 0.64, 0.98, 0.93
     -
     - mV
     - extracted, curves run, 20 samples a corner (tt, slow_cold, fast_hot)
   * - Rejection of vcm ripple at 1 MHz, referred to the input
     - 29.2
     - at least 20
     - dB
     - extracted, fast_hot
   * - Rejection of vdd ripple at 1 MHz, vcm quiet
     - 44.8
     - at least 40
     - dB
     - extracted, slow_cold
   * - Rejection of vtrim ripple at 1 MHz, vcm quiet
     - 46.8
     - at least 40
     - dB
     - extracted, fast_hot
   * - Peak voltage across any pfet_01v8's oxide or junctions, power-up and trim
     - 1.871
     - 1.95
     - V
     - extracted, fast_hot
   * - Power per channel from both rails, 100 mVpk (1.326 mW core, 0.041 mW trim rail)
     - 1.366
     - 1.6
     - mW
     - extracted, tt
   * - Trim rail current per channel, normal mode
     - 12.3
     -
     - uA
     - extracted, tt, power bench
   * - Op-amp phase margin inside the filter
     - 57.7
     - at least 45
     - deg
     - extracted, fast_hot
   * - Reference follower's phase margin
     - 52.0
     - at least 45
     - deg
     - extracted, fast_hot
   * - Bias start-up, from vdd at 1.6 V to the bias current within 10 % of its final value, 1 us and
       100 us ramps
     - 2.41
     - 10
     - us
     - extracted, slow_cold
   * - Filter gain at 1 MHz (tt, slow_cold, fast_hot)
     - 3.14, 2.13, 2.38
     -
     -
     - extracted, curves run
   * - Comparator delay at 0.6 and 2.5 V/us, code 0 (tt, slow_cold, fast_hot means)
     - 14.8, 20.0, 10.6 and 12.6, 16.6, 9.4
     -
     - ns
     - extracted, curves run
   * - Comparator input noise to pi/2 times the preamp bandwidth
     - 145 to 189
     -
     - uV rms
     - extracted, model bench
   * - Model against transistors, phase error at 100 mVpk
     - 0.115
     - 0.3
     - deg
     - model and extracted
   * - Pair error per 0.1 % of RC difference between the two filters
     - 0.11 to 0.24
     -
     - deg
     - model, make placement
   * - Pair error per kelvin between the two channels
     - 0.05 to 0.12
     -
     - deg
     - model, make placement
   * - trim_search worst setup slack, ss and ff Liberty, 100 ns clock, 5 % derate
     - 57.59
     - at least 0
     - ns
     - routed layout
   * - trim_search worst hold slack
     - 0.172
     - at least 0
     - ns
     - routed layout
   * - trim_search routing, DRC and antenna violations
     - 0
     - 0
     -
     - routed layout
   * - Comparator area and wiring capacitance
     - 7151.5 and 323.3
     -
     - um2, fF
     - extracted, signoff/tp_comparator.toml
   * - Op-amp area and wiring capacitance, one of two a channel
     - 4260.8 and 445.3
     -
     - um2, fF
     - extracted, signoff/tp_opamp.toml
   * - Filter network area and wiring capacitance
     - 39878.4 and 1916.9
     -
     - um2, fF
     - extracted, signoff/tp_bpf_network.toml
   * - Bias area and wiring capacitance
     - 8368.5 and 498.1
     -
     - um2, fF
     - extracted, signoff/tp_bias.toml
   * - Trim path area and wiring capacitance
     - 33740.6 and 4038.4
     -
     - um2, fF
     - extracted, signoff/tp_trim.toml
   * - DAC top above VDD at full code, either well, 1.75 V and 3.4 V, ten draws a corner
     - 0.6535
     - 0.66
     - V
     - extracted, signoff/tp_trim.toml, slow_cold
   * - Filter centre at typical with the drawn network
     - 963.2
     - 950 to 1050
     - kHz
     - extracted, signoff/tp_bpf_network.toml

.. image:: tp_phase_error.png

The phase error of each trimmed pair is the same at every step within 0.12 deg, and the model's
prediction from the same run's block figures lies within 0.095 deg of it.

Noise
~~~~~

ngspice's devices are silent in transient, so the edge jitter comes from .noise at the trip point. `make
records` runs the model over 100,000 cycles a level with each edge jittered by the noise that the model
bench measured, on equal tones at both inputs, for the six pairs of the sign-off run. The mean error of a
pair does not change with noise. The rms of the error per cycle, the largest over the two pairs of each
corner, and that of a reading averaged over 1,000 cycles at 20 mVpk, are:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - 20 mVpk
     - 40 mVpk
     - 100 mVpk
     - 150 mVpk
     - 1,000-cycle reading at 20 mVpk
   * - tt
     - 0.226
     - 0.113
     - 0.045
     - 0.030
     - 0.0073
   * - slow_cold
     - 0.260
     - 0.130
     - 0.052
     - 0.035
     - 0.0084
   * - fast_hot
     - 0.376
     - 0.188
     - 0.075
     - 0.050
     - 0.0121

All figures are deg rms, from the model. At 20 mVpk the slope at the comparator lies below the slower of
the model bench's two delay ramps, so the delay there is extrapolated.

.. image:: tp_filter.png

.. image:: tp_comparator_delay.png

Trim procedure at test
----------------------

Each channel is trimmed once, at 1.8 V, 27 C and a 3.3 V trim rail, by its own trim_search. Both channels
of a chip can trim at the same time on one mid-rail source. The tone may stay on, because trim mode opens
the series switch at in.

1. Power vdd and vtrim in either order. The bias current comes within 10 % of its final value no later
   than 2.5 us after vdd reaches 1.6 V. That is the bias alone, not the channel ready for a phase reading
   (see Normal operation). Until bias_ok rises the level shifters hold both wells at VDD. In trim mode
   vcm_quiet is tied to vcm, so the search needs no wait for the filtered mid-rail to charge.
2. Run clk at 1 to 10 MHz, hold rst_n low for at least one clock, then release it. sel and the code read 0.
3. Raise start for at least three clocks, and no sooner than three clocks after both supplies are in range.
   The search begins on the synchronised rising edge and raises busy and trim.
4. The search enters at B/31, waits 84 clocks for the filter's ring to decay, and reads code 0 after
   12 clocks. A low output there sends it up well A from code 1 until the output rises. A high output
   sends it to well B, which it reads at B/26 and B/13 and steps down from wherever the output stayed low,
   so that it stops at the first code whose output is high. Each step passes through a bridge code, and
   a high counts only when a second read six clocks later agrees. Its longest path, well A stepped up to
   sat, ends about 390 clocks after start. In the sign-off run's 60 trim benches at 10 MHz the search ended
   12.2 to 26.2 us after start.
5. done then rises for seven clocks. sdo carries the frame one bit a clock, changing after a rising edge
   of clk, so the tester samples it on the following rising edges while done is high.
6. trim and busy fall with done, and from then on sel and the code follow fuse_sel and fuse_code. The clock
   may stop once done has fallen, since the logic then only passes the fuse pins.
7. Program the fuses with sel and the code from the frame. A frame with sat set means the offset lies
   beyond the trim range, and the die fails.
8. Wait at least 20 us after trim falls before reading a phase. The series switch closes 3.6 to 6.3 us after
   trim falls, once the filter's input node has discharged, and a dummy load holds the sensor near its
   loaded state while the switch is open, so the exit leaves the tone within 0.05 deg of its settled phase
   after 14.5 to 20 us. While the switch is open the filter rings from the discharge of its input node, and
   the comparator toggles on that ring, so out is held low from trim's fall until the switch has closed.
   It is released once the switch has closed and the comparator's output has been low, so the first
   rising edge of out after the exit follows a rising crossing of the tone. A timer that counts edges from
   trim's fall therefore sees none until the tone's. While trim is high, out follows the comparator, and
   the search reads it there.

The frame:

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Bit
     - Clock after done rises
     - Content
   * - 1
     - first
     - sel, 1 for well B
   * - 2 to 6
     - second to sixth
     - code, most significant bit first
   * - 7
     - seventh
     - sat, 1 when the output stayed high at B/31 or low at A/31

Check of the trimmed trip
~~~~~~~~~~~~~~~~~~~~~~~~~

With the fuses programmed, the sensor quiet and trim low, hold vref 100 mV above vcm so that out is low,
then ramp vref down towards vcm - 20 mV at no more than 3 mV/us. out rises where vcm - vref passes the
channel's rising trip at the comparator. That trip divided by the channel's gain at 1 MHz (about 3 at
typical, read from the tone) is the residual offset referred to the input, which must stay within 0.5 mV.
vref is tied back to vcm afterwards.

.. image:: tp_trim_shift.png

The trip shift is graded at the comparator so that codes 1 to 26 move the trip in even steps, and the five
codes above take the rest of the range. Referred to the input the steps follow the filter's gain at 1 MHz
at the test condition: in the curves run they stayed under 0.36 mV on the tt dies and 0.48 mV on the fast_hot
dies, and reached 0.584 mV on the slow_cold dies, whose gain at 1 MHz at 27 C is 2.04. The residual stayed
within 0.33 mV in every transistor run, with and without a systematic offset of up to 5.8 mV, and within
0.38 mV over the model's 10,000 dies a corner.

Trim yield
~~~~~~~~~~

`make records` draws 10,000 dies a corner from the model: untrimmed offsets at 1.8 V and 27 C and at the
corner from the joint spread of the curves run's 20 samples, each die on the code curves of one of those
samples, and the search's pick read for read as trim_search makes it. No die saturated or missed a limit.

.. list-table::
   :header-rows: 1
   :widths: 16 14 17 17 17 19

   * - Corner
     - Yield
     - Offset sigma, mV
     - Residual at test, worst, mV
     - Held at the corner, worst, mV
     - Held, sigma, mV
   * - tt
     - 100 %
     - 0.649
     - 0.242
     - 0.242
     - 0.065
   * - slow_cold
     - 100 %
     - 0.970
     - 0.379
     - 0.685
     - 0.121
   * - fast_hot
     - 100 %
     - 0.929
     - 0.332
     - 0.634
     - 0.106

.. image:: tp_trim_yield.png

Application notes
-----------------

Mid-rail source
~~~~~~~~~~~~~~~

vcm sets the filter's output level and, through vcm_quiet and the follower, the comparator's threshold. In
normal mode R2 returns to vss, so vcm carries no signal current, and one source can serve both channels. In
trim mode each channel's input node charges to vcm and then draws no current, because R2's return is open.
The locked rows are met with a 100 Ohm source, and the main function holds with 1 kOhm at every corner
(0.975 deg at slow_cold against the limit of 3.5 deg), so a buffered divider or a reference of up to 1 kOhm
output resistance will serve. Decouple vcm at the macros. A mid-rail divided from vdd passes half of vdd's
ripple onto vcm, where it reaches the input at about 27 dB, so such a divider needs a supply with at most
6.4 mVpk of ripple near 1 MHz (see Supply and mid-rail ripple).

vref and vcm_quiet
~~~~~~~~~~~~~~~~~~

Tie vref to vcm_quiet at each macro in the application. vcm_quiet is the channel's own filtered mid-rail,
vcm through about 1.14 MOhm and 13 pF, so load it with nothing else and keep its trace short and away from
switching nets. Bring vref to a test pad or a test multiplexer if the trimmed trip is to be checked at test.
vref drives the comparator's threshold through a follower and passes no low-pass, so a ramp on vref reads
the true trip. An offset between vref and vcm_quiet adds directly to the channel's offset at the comparator:
1 mV there is about 0.33 mV at the input, or 0.19 deg at 100 mVpk.

Trim rail
~~~~~~~~~

vtrim is a permanent supply, 3.2 to 3.4 V, and must stay up whenever the channel reads a phase. It feeds
the DAC's string, the switch tree, the six level shifters and their clamp. Each channel draws about 12 uA
from it in normal operation (the power bench at tt), most of it through the string. Without vtrim every
tree and tie switch conducts, both wells sit at VDD and the fused code does nothing, so the channel keeps
its untrimmed offset (one sigma 0.64 to 0.98 mV at the input over the corners), and vdd feeds the vtrim pin through the
string (22 to 42 uA for two channels in the stress bench with vdd first). Either rail may come up first.

Trim clock
~~~~~~~~~~

Every wait of the search is counted in clocks and was set for 10 MHz, the most the clock may run at, since a
faster clock would read before the filter and the wells settle. A slower clock only lengthens the search,
and 1 MHz is the least shown. The clock may stop once done has fallen. The main bench at typical gave these
errors, each with both channels trimming on the clock named and read 20 us after the later exit
(schematic with the comparator extracted, `make clock` and `make powerup` beside the sign-off run):

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Run
     - Error, deg
     - Limit, deg
   * - 10 MHz clock (the sign-off run's main)
     - 0.547
     - 3.5
   * - 1 MHz clock
     - 0.540
     - 3.5
   * - 10 MHz clock, stopped after both searches
     - 0.547
     - 3.5
   * - 10 MHz clock, start three clocks after the supplies are in range
     - 0.550
     - 3.5

Supply and mid-rail ripple
~~~~~~~~~~~~~~~~~~~~~~~~~~

Ripple at the tone's frequency adds to the tone and moves its edge, and one at 1 MHz from a sensor driver
does not average out. The rejection is the ripple's transfer to the comparator's decision stage, 4 mV below
the rising trip, over the transfer from the channel input, at codes 0, A/31 and B/31 (the boosted well's tap
follows vdd and vtrim through the string and the tree). vdd and vtrim are taken with a quiet mid-rail. The
least over the three codes, from the rejection bench of the CI run on commit c98bf3b (every block
extracted but the input switch, the output hold and the channel's capacitors), with the last row's combination worked from the two above it:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Ripple at 1 MHz on
     - tt, dB
     - slow_cold, dB
     - fast_hot, dB
     - Limit, dB
   * - vcm, against vss
     - 31.4
     - 33.0
     - 29.1
     - at least 20
   * - vdd
     - 47.8
     - 44.8
     - 49.1
     - at least 40
   * - vtrim
     - 51.0
     - 49.4
     - 46.8
     - at least 40
   * - vdd with vcm divided from vdd
     - 35.2
     - 35.5
     - 33.6
     -

A ripple of amplitude a at the input in quadrature with a tone of amplitude A moves its edge by a / A rad,
so 0.25 deg at 40 mVpk is 0.175 mVpk at the input. Through the least rejection above that allows 5.0 mVpk on
vcm, 30 mVpk on vdd with a quiet mid-rail, 8.3 mVpk on vdd with a divided mid-rail, and 38 mVpk on vtrim,
near 1 MHz. The phase runs of `make ripple` (Characterisation, Ripple at the tone's frequency) show the error that
1 mVpk on vcm and 30 mVpk on vdd give on phase_error_unequal.

Two channels
~~~~~~~~~~~~

The sensing and the reference channel are identical macros on the same supplies and vcm. Their phase
difference is read by the timer from the rising edges of the two outputs, so errors common to both
channels (the filter's phase at 1 MHz, the comparator's delay) cancel, and what remains is their mismatch.
The filters' R and C track only as well as the two macros' placement lets them. From the model on the
sign-off run's drawn filters (`make placement`), an RC product 0.1 % higher in one filter than in the other
moves the pair's error by up to 0.24 deg at tt (0.11 at slow_cold and 0.14 at fast_hot), and 1 K between the
two channels moves it by up to 0.12 deg at tt, from res_high_po's temperature coefficient (about 510 ppm/K at
27 C, 400 at -20 C and 630 at 85 C; the kit's MIM model has none). Therefore place the two macros side by side and adjacent, in the same
orientation, away from heat sources such as drivers and regulators, and route in, out and vref of the two
with equal lengths. Each channel needs its own trim_search and its own fuses. Trim both at the same test
step, and wait 20 us after both have left trim mode before the first phase reading.
