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
     - trim rail, 3.2 to 3.4 V, feeds the DAC and the well switches only
   * - vcm
     - input
     - analog
     - mid-rail reference, shared by both channels
   * - vref
     - input
     - analog
     - comparator threshold, tied to vcm in the application and brought out for the trip check at test
   * - in
     - input
     - analog
     - sensor port, 0 V DC through the filter's input resistors
   * - out
     - output
     - VDD
     - squared tone, phase on the rising edge, drives one standard-cell input and 20 fF
   * - trim
     - input
     - VDD
     - high in trim mode, which opens the input, shorts the filter's input to vcm and opens R2's return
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
     - 10 MHz test clock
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
     -
     - 10
     -
     - MHz

The sensor is a flexural-plate-wave device with a series resonance at 1 MHz (Butterworth-Van Dyke model
with 1 kOhm, 7.96 mH and 3.18 pF in its motional branch and 20 pF on each port). Its motional branch
settles with a time constant of about 16 us.

Normal operation
----------------

With trim low, the series switch passes the tone at in to the filter at its 0 V level. The filter (R1
10.41 kOhm, R2 6.23 kOhm, R3 62.25 kOhm, C1 = C2 = 10 pF around a two-stage Miller op-amp) is centred at
1 MHz with a Q of 2 and a gain of 3 at typical, and its output f swings about vcm. The comparator's rising
trip on f against vref, held at the fused code, makes out rise once a cycle. The rising edge follows the
tone's rising crossing of the channel's offset by the filter's phase and the comparator's delay, both
common to the two channels of a chip. The timer reads the phase difference of the two channels' rising
edges. The comparator has hysteresis at its input, so the falling edge carries no phase.

The filter's centre moves with the resistors and capacitors of the process corner (805 kHz at slow_cold and
1275 kHz at fast_hot in the curves run), so its gain at 1 MHz falls to 2.26 and 2.10 there and its phase at
1 MHz moves by about 45 deg. The phase rows hold because the two channels move together.

Electrical characteristics
--------------------------

Figures are from `signoff run signoff/turnphase.toml -j 8` on the design of this release, which ended
SIGNOFF PASS, unless the source names another run. Extracted means the comparator's extracted layout with
the other blocks as schematics, which is how every channel bench runs. Limits are the specification's.
Phase and trim figures are the worst over the typical, slow_cold (ss, -20 C, 1.75 V) and fast_hot (ff,
85 C, 1.85 V) corners with 2 fixed mismatch samples a corner for phase and 20 for trim.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 8 28

   * - Characteristic
     - Worst
     - Limit
     - Unit
     - Source
   * - Phase-difference error, -90 to 90 deg in 45 deg steps, both inputs 100 mVpk, trimmed
     - 0.437
     - 2.0
     - deg
     - extracted, slow_cold
   * - The same at typical
     - 0.279
     - 1.0 (stretch)
     - deg
     - extracted
   * - Phase-difference error, 40 mVpk against 150 mVpk in both orders
     - 0.696
     - 3.5
     - deg
     - extracted, fast_hot
   * - Whole circuit, trim logic live, +45 deg at 40 and 150 mVpk
     - 1.844
     - 3.5
     - deg
     - extracted, fast_hot
   * - The same with a 1 kOhm mid-rail source, typical
     - 0.996
     - 3.5
     - deg
     - extracted
   * - Edge jitter at 20 mVpk (estimate from .noise at the trip point)
     - 0.265
     - 0.5
     - deg rms
     - extracted, fast_hot
   * - Residual rising-trip offset at the input after trim, at 1.8 V and 27 C
     - 0.188
     - 0.5
     - mV
     - extracted, fast_hot die
   * - Residual offset with the code held at the corner
     - 0.422
     - 1.2
     - mV
     - extracted, fast_hot
   * - Trim range at the input, smaller well
     - 9.30
     - at least 6
     - mV
     - extracted, tt
   * - Untrimmed offset at the input, one sigma at 1.8 V and 27 C
     - 0.56 to 0.89
     -
     - mV
     - extracted, curves run, 20 samples a corner
   * - Peak voltage across any pfet_01v8's oxide or junctions, power-up and trim
     - 1.877
     - 1.95
     - V
     - extracted, fast_hot
   * - Power per channel from both rails, 100 mVpk (0.883 mW core, 0.041 mW trim rail)
     - 0.924
     - 1.6
     - mW
     - extracted, tt
   * - Op-amp phase margin inside the filter
     - 58.8
     - at least 45
     - deg
     - schematic, fast_hot
   * - Bias start-up from vdd at 1.6 V, 1 us and 100 us ramps
     - 0.3
     - 10
     - us
     - schematic, slow_cold
   * - Filter gain at 1 MHz (tt, slow_cold, fast_hot)
     - 3.01, 2.26, 2.10
     -
     -
     - extracted, curves run
   * - Comparator delay at 0.6 and 2.5 V/us, code 0 (tt, slow_cold, fast_hot means)
     - 14.4 and 12.0, 19.4 and 15.8, 10.5 and 9.2
     -
     - ns
     - extracted, curves run
   * - Comparator input noise to pi/2 times the preamp bandwidth
     - 145 to 196
     -
     - uV rms
     - extracted, model bench
   * - Model against transistors, phase error at 100 mVpk
     - 0.084
     - 0.3
     - deg
     - model and extracted
   * - trim_search worst setup slack, ss and ff Liberty, 100 ns clock, 5 % derate
     - 56.67
     - at least 0
     - ns
     - routed layout
   * - trim_search worst hold slack
     - 0.169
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
     - extracted, signoff run of signoff/tp_comparator.toml

.. image:: tp_phase_error.png

The phase error of each trimmed pair is the same at every step within about 0.15 deg, and the model's
prediction from the same run's block figures lies within 0.084 deg of it.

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

1. Power vdd and vtrim in either order. The bias settles within 0.3 us of vdd reaching 1.6 V, and until
   bias_ok rises the level shifters hold both wells at VDD.
2. Run clk at 10 MHz, hold rst_n low for at least one clock, then release it. sel and the code read 0.
3. Raise start for at least three clocks. The search begins on the synchronised rising edge and raises
   busy and trim.
4. The search enters at B/31, waits 84 clocks for the filter's ring to decay, and reads code 0 after
   12 clocks. A low output there sends it up well A from code 1 until the output rises. A high output
   sends it to well B, which it reads at B/26 and B/13 and steps down from wherever the output stayed low,
   so that it stops at the first code whose output is high. Each step passes through a bridge code, and
   a high counts only when a second read six clocks later agrees. Its longest path, well A
   stepped up to code 31, takes about 290 clocks. In the sign-off run's 60 trim benches the search
   ended 12 to 21 us after start.
5. done then rises for seven clocks. sdo carries the frame one bit a clock, changing after a rising edge
   of clk, so the tester samples it on the following rising edges while done is high.
6. trim and busy fall with done, and from then on sel and the code follow fuse_sel and fuse_code.
7. Program the fuses with sel and the code from the frame. A frame with sat set means the offset lies
   beyond the trim range, and the die fails.
8. Wait at least 80 us, five time constants of the sensor's motional branch, before reading a phase. Leaving
   trim mode steps the filter's input node and rings the sensor, and its tone is still settling for
   tens of microseconds after the exit.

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

The trip shift is graded so that codes 1 to 26 move the trip by 0.27 to 0.55 mV at the comparator (0.09 to
0.18 mV at the input), and the five codes above take the rest of the range. In the curves run 27 of the 60
dies had a fine step above the 0.5 mV that the grading aims at, the largest 0.549 mV at 1.8 V and 27 C and
0.586 mV at slow_cold. The residual rows hold with these steps.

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
     - 0.566
     - 0.141
     - 0.142
     - 0.032
   * - slow_cold
     - 100 %
     - 0.752
     - 0.197
     - 0.485
     - 0.073
   * - fast_hot
     - 100 %
     - 0.887
     - 0.224
     - 0.649
     - 0.080

.. image:: tp_trim_yield.png

Application notes
-----------------

Mid-rail source
~~~~~~~~~~~~~~~

vcm sets the filter's output level and, through the comparator's threshold, the point at which the
squared tone rises. In normal mode R2 returns to vss, so vcm carries no signal current, and one source can
serve both channels. In trim mode each channel's input node charges to vcm and then draws no current,
because R2's return is open. The locked rows are met with a 100 Ohm source, and the main function holds
with 1 kOhm (0.996 deg at tt against the limit of 3.5 deg), so a buffered divider or a reference of up to
1 kOhm output resistance will serve. Decouple vcm at the macros.

vref
~~~~

Tie vref to vcm at each macro in the application, with its own trace from the mid-rail source so that no
other current flows in it. Bring it to a test pad or a test multiplexer if the trimmed trip is to be
checked at test. An offset between vref and vcm adds directly to the channel's offset at the comparator:
1 mV there is about 0.33 mV at the input, or 0.19 deg at 100 mVpk.

Two channels
~~~~~~~~~~~~

The sensing and the reference channel are identical macros on the same supplies and vcm. Their phase
difference is read by the timer from the rising edges of the two outputs, so errors common to both
channels (the filter's phase at 1 MHz, the comparator's delay) cancel, and what remains is their mismatch.
Place the two macros side by side in the same orientation, and route in, out and vref of the two with equal
lengths. Each channel needs its own trim_search and its own fuses. Trim both at the same test step, and
wait 80 us after both have left trim mode before the first phase reading.
