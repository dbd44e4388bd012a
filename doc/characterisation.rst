Characterisation
================

These runs characterise the channel beyond its sign-off rows, as make targets outside CI or as figures of
the sign-off run that no row judges. Each section names the run that its figures come from and whether
they come from the schematic, an extracted layout or the model.

Ripple at the tone's frequency
------------------------------

Ripple at 1 MHz on the mid-rail or a supply adds to the tone and moves its edge. The rejection bench reads
each source's transfer to the comparator's decision stage, 4 mV below the rising trip with its output low,
over the transfer from the channel input, at codes 0, A/31 and B/31. The sign-off run above gave, as the
least over the three codes (comparator extracted, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - source
     - tt, dB
     - slow_cold, dB
     - fast_hot, dB
     - row
   * - vcm, against vss
     - 29.06
     - 30.77
     - 26.83
     - at least 20
   * - VDD, quiet mid-rail
     - 44.73
     - 43.31
     - 47.36
     - at least 40
   * - VTRIM, quiet mid-rail
     - 50.57
     - 49.82
     - 45.79
     - at least 40

Before the quiet mid-rail and the split op-amp (commit f64d996) the same deck read -8.3 to -8.8 dB from vcm
and 28.8 to 34.9 dB from VDD. ``make rejection-breakdown`` puts each group of blocks on supply nets of its own.
At code 0 the op-amps and the bias together give 52.4 to 53.3 dB from VDD. At A/31 and B/31 the comparator
with its wells (40.4 to 42.6 dB) and the DAC's string, whose boosted tap follows VDD (42.3 to 47.9 dB), are
the largest paths, and they partly cancel.

``make ripple`` runs phase_unequal's search and steps with ripple on the pair deck's mid-rail source (1 mVpk)
or core supply source (30 mVpk) at 1 MHz, at ripple phases of 0 and 90 deg against the tones, since a ripple
in step with a tone moves its amplitude and not its phase. It runs tt and slow_cold with two samples and
both swaps, and the search runs quiet, as at the tester. ``make ripple-lead`` begins each step after a 50 us
lead-in, five time constants of the filtered mid-rail, so that the slow nodes reach their periodic state
before the window. Worst error over the samples, swaps and steps, in degrees, from the run on commit 0e986fa
(every block drawn and extracted but the input switch, before the rejection and trim-exit repairs) and, for
comparison, from the run on commit 0af596b (comparator extracted, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - ripple
     - tt, 0e986fa
     - slow_cold, 0e986fa
     - tt, 0af596b
     - slow_cold, 0af596b
   * - none
     - 0.752
     - 0.641
     - 0.372
     - 0.828
   * - 1 mVpk on vcm, phase 0 deg
     - 0.765
     - 0.649
     - 0.385
     - 0.839
   * - 1 mVpk on vcm, phase 90 deg
     - 0.812
     - 0.698
     - 0.432
     - 0.888
   * - 30 mVpk on VDD, phase 0 deg
     - 0.832
     - 0.641
     - 0.482
     - 0.906
   * - 30 mVpk on VDD, phase 90 deg
     - 0.808
     - 0.666
     - 0.418
     - 0.840

Each change of the device list draws other dies from the same seeds, so the two runs' errors without ripple
differ by die. On the drawn blocks 1 mVpk on vcm adds at most 0.06 deg to the worst error and 30 mVpk on
VDD at most 0.08 deg, against 0.06 and 0.11 deg on commit 0af596b. Before the quiet mid-rail the same runs
read 4.44 deg with 1 mVpk on vcm at tt and 2.47 deg with 30 mVpk on VDD at slow_cold.

The lead-in runs take swap 0 only, each step begun 50 us late (worst error over the samples and steps, deg,
commit 0af596b; not rerun on the drawn blocks):

.. list-table::
   :header-rows: 1

   * - ripple
     - tt
     - slow_cold
   * - none
     - 0.339
     - 0.780
   * - 1 mVpk on vcm, phase 0 deg
     - 0.348
     - 0.790
   * - 1 mVpk on vcm, phase 90 deg
     - 0.385
     - 0.822
   * - 30 mVpk on VDD, phase 0 deg
     - 0.444
     - 0.854
   * - 30 mVpk on VDD, phase 90 deg
     - 0.386
     - 0.839

From the periodic state the ripple adds as much as from the DC point, at most 0.05 deg from vcm and 0.11 deg
from VDD, so no slow node builds an error over the lead-in.

Trim exit, clock and power-up
-----------------------------

``make exit`` leaves trim mode with the tone off and on at the three corners. On commit c98bf3b (every block
drawn and extracted but the input switch, the output hold and the channel's capacitors) the series switch
closed 4.80, 6.31 and 3.60 us after trim fell (tt, slow_cold, fast_hot), the ring at in with the tone off
stayed within 0.030, 0.103 and 0.058 mV 1 to 11 us after it closed, and one channel's phase at 40 mVpk came
within 0.05 deg of its settled value 19, 14.5 and 18.5 us after trim fell. Out neither rose nor fell between
trim's fall and the switch closing at any corner, tone off or on (row exit_hold), where before the output
hold it rose four times at slow_cold. The waveforms were looked at: out goes low with trim's fall and its
first rise after the switch closes is a full tone pulse. main therefore reads its ten cycles 20 us after the
later exit, the wait that the datasheet asks for. Before the late-closing switch the sensing tone grew from
31 to 43 mVpk across main's window at tt, and the datasheet asked for 80 us.

``make clock`` runs main at tt with a 1 MHz trim clock and with the 10 MHz clock stopped once both searches
have ended, and ``make powerup`` ramps both supplies in 1 us and raises start three clocks after they are in
range. On commit 0e986fa (every block drawn and extracted but the input switch, before the rejection and
trim-exit repairs) main read 0.569 deg with the 1 MHz clock, 0.584 deg with the clock stopped and 0.585 deg
from the power-up, and both channels found the same codes (A/15 and B/10) in all three. At the power-up
run's first read of the search every probed node (each filter's output, the comparator's reference, the
wells, the bias and both filtered mid-rails) lay within 0.0108 mV of a run on steady supplies, against the
row's 0.05 mV. On commit 0af596b, before the blocks were drawn, the same runs read 0.540, 0.547 and 0.550
deg, with the first read within 0.0051 mV.

Model
-----

turnphase/model.py predicts a pair's phase error from block figures of the same sample and corner. Each
channel's filter is H(s) = -G (s w0/Q) / (s^2 + s w0/Q + w0^2) exp(-s tau), fitted to that channel's .ac from
0.5 to 2 MHz, where tau is the op-amp's excess delay (2.3 to 3.6 ns). The filter output's tone G A sin(w t +
phase + arg H), on the op-amp's output offset, rises through the comparator's rising trip at the angle psi
where sin psi = (trip - offset + (vref - vcm)) / (``|H| A``). The edge follows by the delay t_d = t0 + k / S,
fitted on ramps at two slopes, with ``S = |H| A w cos psi`` the slope there. The pair's signed error is the
sensing edge's phase minus the reference edge's, minus the true phase difference. The input-referred noise
over its band gives each edge's jitter, 360 f e_n / S in degrees. The same figures and the search's
read-for-read rules give a die's code and residual for any offset and code curves.

The model bench (locked row model_agreement, at most 0.3 deg) compared the model with the transistors in the
CI run above (signed errors in deg, model / transistors):

.. list-table::
   :header-rows: 1

   * - run
     - codes
     - held -45
     - held +45
     - known -45
     - known +45
     - agree_deg
   * - tt 1
     - A/3, A/5
     - -0.626 / -0.732
     - -0.627 / -0.593
     - -1.472 / -1.591
     - -1.478 / -1.458
     - 0.119
   * - tt 2
     - A/4, A/5
     - -0.090 / -0.198
     - -0.091 / -0.060
     - -1.040 / -1.149
     - -1.047 / -1.020
     - 0.109
   * - slow_cold 1
     - A/3, A/5
     - -0.825 / -0.944
     - -0.827 / -0.850
     - -2.037 / -2.161
     - -2.047 / -2.070
     - 0.123
   * - slow_cold 2
     - A/4, A/5
     - -0.275 / -0.348
     - -0.277 / -0.255
     - -1.622 / -1.709
     - -1.633 / -1.624
     - 0.087
   * - fast_hot 1
     - A/5, A/7
     - -0.379 / -0.342
     - -0.379 / -0.439
     - -1.537 / -1.504
     - -1.537 / -1.603
     - 0.066
   * - fast_hot 2
     - A/5, A/6
     - -0.112 / -0.106
     - -0.112 / -0.205
     - -1.338 / -1.334
     - -1.339 / -1.432
     - 0.093

The known case holds both channels at code 0 with the thresholds 3 mV either side of vcm. In the run on
commit 949599c, before the quiet mid-rail and the follower, a model fed with that run's parameter files but
with the same fixed delay in both channels missed the transistors by up to 0.579 deg, and one whose filters
have unit gain and no phase by 0.85 to 2.21 deg on every run, so neither would have met the row. Most of
what remains is the transistors' error moving by 0.09 to 0.12 deg between the two steps, which the model
has no term for (doc/design_notes.rst).

.. image:: tp_phase_error.png
   :alt: phase error against angle

Logic through the flow
----------------------

``make flow`` takes rtl/trim_search.sv through the stock OpenROAD flow on sky130hd (flow/run.sh, work folder
build/flow). The flow repairs and times the logic at the ss, -40 C, 1.60 V and ff, 100 C, 1.95 V Liberty
views, with a 100 ns clock and a 5% derate early and late. The tester's pins get 5 to 20 ns input delays
and 20 ns output delays, counted from the clock's mean arrival, and timing is repaired once the clock tree
is built. The flow bench prints the final report's worst slacks over both corners and the detailed route's
DRC and antenna count. The sign-off run above gave these figures on the routed layout.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - worst setup slack, slow and fast
     - 57.59 ns
     - at least 0
   * - worst hold slack, slow and fast
     - 0.172 ns
     - at least 0
   * - routing, DRC and antenna violations
     - 0
     - at most 0
   * - cells (taps included, fill aside)
     - 511, 39 of them flip-flops
     -
   * - cell area, core area, utilisation
     - 3676.0 um2, 7847.5 um2, 46.8 %
     -

The worst setup paths run from rst_n and the fuse pins straight through to the code outputs. The worst hold
path is the comparator's synchroniser at the fast corner, and the flow added no hold buffers. cmp reaches
that synchroniser asynchronously, and the flow times it as a tester input.

Characterisation curves
-----------------------

``make curves`` measures one channel at tt, slow_cold and fast_hot with 20 samples each (benches/curves.toml,
the comparator, the op-amp, the network and the bias extracted): the offset at code 0, the trip shift against code on each
well at the test condition and at the corner, the comparator's delay against input slope at code 0 and the
filter's response. Trips are ramped at eight codes a well and at code 0, and the rest are interpolated
against the well's voltage from operating points. The figures below are from the run on commit 480d956 (offsets, shifts and steps referred to the input, delays at code 0 at the
corner).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - offset sigma at test and at the corner, mV
     - 0.641, 0.641
     - 0.981, 0.980
     - 0.929, 0.825
   * - offset range at test, mV
     - -1.06 to 1.50
     - -1.77 to 2.07
     - -1.15 to 2.62
   * - shift at A/31 and B/31 at the corner, least magnitude, mV
     - 9.05, 8.95
     - 13.69, 13.75
     - 10.49, 10.35
   * - fine step, codes 1 to 26, at test, largest over the dies, mV
     - 0.359
     - 0.584
     - 0.481
   * - fine step at the corner, largest over the dies, mV
     - 0.359
     - 0.562
     - 0.448
   * - delay at 0.3, 0.6, 1.2, 2.5 and 5 V/us, mean, ns
     - 15.6, 14.8, 13.9, 12.6, 11.1
     - 21.2, 20.0, 18.6, 16.6, 14.6
     - 10.8, 10.6, 10.2, 9.4, 8.4
   * - filter centre and gain there, gain at 1 MHz
     - 957 kHz, 3.19, 3.14
     - 771 kHz, 3.20, 2.13
     - 1217 kHz, 3.14, 2.38

The curves run on commit 0af596b, before the op-amp, the network and the bias were drawn, read offset sigmas
of 0.742, 1.032 and 1.155 mV at test, largest fine steps of 0.387, 0.574 and 0.549 mV and filter centres of
997, 804 and 1270 kHz with 3.01, 2.25 and 2.12 at 1 MHz.

Every code moved the trip its well's way in every sample, and every delay fell with slope. The taps are
graded at the comparator, so a step referred to the input follows the filter's gain at 1 MHz at the test
condition, 3.14 on the tt die but 2.04 and 2.22 on the slow_cold and fast_hot dies, whose filters are
centred off 1 MHz at 27 C as well. The fine steps therefore stay under 0.36 mV at the input on the tt dies
and 0.48 mV on the fast_hot dies but reach 0.584 mV on the slow_cold dies, all 20 of which have a step above
0.5 mV. The residual rows hold with them (0.311 mV worst on the 60 mismatch dies and 0.322 mV with the
systematic offsets), but a step above 0.5 mV leaves room for a residual above it, so the curves' stretch rows
on the step stand in signoff/pending. The other rows were met: the offset sigma at most 0.981 mV against
1.1 mV, and every interpolated trip within 0.014 mV of its direct ramp. On commit 0af596b the offset sigma at
fast_hot (1.155 mV) and one interpolated trip (0.065 mV) had missed theirs. The curves' own rows in
benches/curves.toml gate nothing in CI.

.. image:: tp_trim_shift.png
   :alt: trip shift against code

Long records
------------

``make records`` uses the model only. The noise record runs 100,000 cycles a level at 20, 40, 100 and 150
mVpk on both inputs, for each model bench run, with each edge jittered by the noise that run measured
(fixed seed). The yield record draws 10,000 dies a corner: offsets at the test condition and at the corner
from the joint spread of the curves run's samples, each die on one sample's code curves, and the code that
trim_search would pick. The figures below come from the model runs of the CI run on commit 480d956 (the Results above) and the
curves run above.

.. list-table::
   :header-rows: 1

   * - corner
     - rms per cycle at 20, 40, 100, 150 mVpk, deg
     - 1,000-cycle reading at 20 mVpk, deg
     - trim yield
     - residual at test, worst, mV
     - held, worst, mV
   * - tt
     - 0.213, 0.107, 0.043, 0.028
     - 0.0069
     - 100 %
     - 0.242
     - 0.242
   * - slow_cold
     - 0.279, 0.139, 0.056, 0.037
     - 0.0090
     - 100 %
     - 0.379
     - 0.685
   * - fast_hot
     - 0.320, 0.160, 0.064, 0.043
     - 0.0103
     - 100 %
     - 0.332
     - 0.634

The noise leaves each pair's mean error where the model puts it without noise. The reading's averaging
length of 1,000 cycles is a choice of the record, since the timer's own is set elsewhere.

.. image:: tp_trim_yield.png
   :alt: trim yield

Phase spread of a pair
----------------------

A pair's phase error is a phase difference between its two channels, the same at every step. Its spread is
the standard deviation over samples of the signed error (measured minus true, averaged over the five steps),
from ``make spread``, ten samples of phase_equal at tt and slow_cold. The breakdown bench split the first
landing's error mostly into the filters' phase at 1 MHz, which followed the channels' bias currents through
the op-amp's GBW. The bias and op-amp were then changed as in the block table.

.. list-table::
   :header-rows: 1

   * - run
     - tt samples 1 to 10, deg
     - tt spread
     - tt worst
     - slow_cold samples 1 to 10, deg
     - slow_cold spread
     - slow_cold worst
   * - before, schematic comparator, first landing's bias
     - -0.680 +0.880 +0.870 -0.400 -0.148 +0.919 -0.814 +0.755 +0.424 -0.437
     - 0.702
     - 0.931
     - -0.725 +1.005 +0.584 -0.625 -0.329 +0.811 -0.750 +0.889 +0.383 -0.541
     - 0.728
     - 1.017
   * - after, schematic comparator, new bias and op-amp, first landing's trim
     - +0.352 +0.041 -0.188 +0.108 +0.194 +0.139 -0.166 -0.132 +0.174 -0.175
     - 0.190
     - 0.366
     - +0.494 -0.068 -0.003 +0.440 +0.077 +0.227 +0.030 -0.185 +0.448 -0.174
     - 0.258
     - 0.510
   * - after, extracted comparator, graded trim and R2 switch (commit f64d996)
     - +0.252 -0.087 +0.018 -0.065 -0.190 +0.107 -0.248 +0.189 +0.342 +0.253
     - 0.202
     - 0.368
     - +0.434 -0.022 +0.191 -0.051 -0.256 +0.237 -0.408 +0.304 +0.622 +0.419
     - 0.326
     - 0.643
   * - quiet mid-rail, follower and the taps graded for the range (commit 0af596b)
     - -0.172 -0.006 -0.252 +0.071 +0.151 -0.111 +0.288 -0.004 -0.021 -0.189
     - 0.166
     - 0.326
     - -0.471 +0.121 -0.128 +0.260 +0.183 +0.011 +0.347 +0.033 -0.244 -0.023
     - 0.244
     - 0.515
   * - the op-amp, the network and the bias drawn and extracted (commit 480d956, this release)
     - -0.668 -0.129 -0.051 -0.122 -0.020 +0.348 -0.082 +0.167 +0.023 +0.226
     - 0.275
     - 0.715
     - -0.900 -0.305 -0.493 -0.228 +0.242 +0.297 -0.182 +0.235 -0.016 +0.062
     - 0.376
     - 0.942

The first drawing of the comparator, before its preamp capacitor was split into mirrored halves, gave
0.172 deg at tt and 0.285 deg at slow_cold in the same run. The row of f64d996 sat at the aim of 0.33 deg at slow_cold, and commit
0af596b, at 0.166 deg at tt and 0.244 deg at slow_cold, sat inside it. On the drawn blocks the spread read
0.275 deg at tt and 0.376 deg at slow_cold on commit 480d956, past the aim, with one die at each corner
(sample 1) near 0.7 and 0.9 deg.

``make spread-blocks`` (benches/spread_blocks.toml) splits that by block: phase_equal over ten samples with
every block extracted, then with one drawn block's schematic in its place at a time, on commit e7fab88 (the
trim path then a schematic). Each variant draws other dies, so each figure is a sigma over ten dies, good to
about a quarter, except the network's swap, which keeps every other block's draws.

.. list-table::
   :header-rows: 1

   * - run
     - slow_cold samples 1 to 10, deg
     - slow_cold spread
     - slow_cold worst step
     - tt spread
   * - every block drawn
     - -0.153 +0.099 +0.133 -0.098 +0.272 -0.010 +0.073 -0.125 +0.374 -0.398
     - 0.224
     - 0.445
     - 0.179
   * - tp_opamp schematic
     - -0.696 -0.119 +0.628 +0.067 +0.203 +0.837 -0.082 +0.139 -0.537 -0.017
     - 0.464
     - 0.879
     - 0.260
   * - tp_bpf_network schematic
     - -0.089 +0.061 +0.126 -0.162 +0.242 -0.131 +0.117 -0.047 +0.290 -0.406
     - 0.209
     - 0.454
     - not run
   * - tp_bias schematic
     - -0.390 -0.255 +0.283 +0.177 -0.030 -0.168 +0.331 -0.610 +0.454 +0.048
     - 0.341
     - 0.651
     - 0.220
   * - every block drawn, second seed
     - +0.021 -0.147 +0.100 +0.111 -0.248 +0.059 -0.061 +0.285 -0.182 +0.086
     - 0.161
     - 0.323
     -

No drawn block raised the spread: with every block drawn, twenty slow_cold dies read 0.190 deg, within the
aim, and with the ten dies of 480d956 the thirty read 0.268 deg. The rise on 480d956 was therefore a draw of
ten dies. ``make breakdown``, which now finds its probed devices by their nets and runs on the drawn blocks,
split the first row's ten slow_cold dies into the comparators' delay difference (0.226 deg sigma), the
offset after trim (0.113 deg) and the filters at 1 MHz (0.105 deg); on a scratch copy of 480d956 the old
worst die read -0.884 deg, of which the comparators' delays gave -0.718 deg (19.42 against 17.43 ns), so its
fixed error was the comparators' and not the filters'. ``make comparator-delay`` puts the delay's spread on
the decision stage's 10/0.15 PMOS loads (0.37 ns sigma alone over 40 slow_cold dies) and the comparator's
bias mirror (0.20 ns), with every other group at 0.09 ns or less. A comparator biased from vbp through one
48/4 PMOS unit, as the op-amp's tail is, took the bias mirror's share from 0.19 to 0.06 ns in that deck, about
0.04 deg of the pair's spread; it was measured on a scratch copy and not carried into the design.

Sample numbers name seeds, and each change of the device list draws different dies from the same seed,
so a sample of one row is not the same die as in another.

Before the blocks were drawn, ``make breakdown`` on the schematic gave these shares at 100 mVpk (deg). The sum is that of the
shares, and the signed error is the phase bench's at 0 deg.

.. list-table::
   :header-rows: 1

   * - sample
     - bias current difference
     - filters at 1 MHz
     - op-amp offset
     - residual trip
     - comparator delay
     - sum
     - signed error
   * - tt 1, before
     - -11.6 %
     - -0.497
     - -0.225
     - +0.193
     - -0.092
     - -0.620
     - -0.675
   * - tt 2, before
     - +16.0 %
     - +0.734
     - +0.038
     - -0.102
     - +0.164
     - +0.833
     - +0.883
   * - slow_cold 2, before
     - +16.9 %
     - +0.658
     - +0.047
     - -0.029
     - +0.297
     - +0.973
     - +1.003
   * - tt 1, after
     - +0.12 %
     - +0.153
     - +0.027
     - -0.057
     - +0.230
     - +0.353
     - +0.355
   * - tt 2, after
     - +1.51 %
     - +0.001
     - +0.097
     - +0.020
     - -0.076
     - +0.041
     - +0.043
   * - slow_cold 1, after
     - +0.08 %
     - +0.101
     - +0.036
     - -0.010
     - +0.363
     - +0.490
     - +0.489
   * - slow_cold 4, after
     - +2.10 %
     - +0.004
     - -0.116
     - +0.310
     - +0.239
     - +0.437
     - +0.438

After the change the comparators' own delay difference (0.6 to 1.0 ns of 10 to 14 ns, with their bias
currents within 0.5 %) is the largest share.

Corner crossings
----------------

``make crossings`` runs the channel benches once, without mismatch, at the crossings that the three locked
corners leave out, then both phase benches with their two samples at fast_hot on the lowest core supply, and
the comparator's noise bench at the two supply crossings. The run on commit c98bf3b (every block drawn and
extracted but the input switch, the output hold and the channel's capacitors) held every row:

.. list-table::
   :header-rows: 1

   * - crossing
     - main, deg (1 kOhm mid-rail)
     - stress peak, V
     - boosted loads, V
     - jitter, deg
     - stability, follower, deg
     - startup, us
     - trim range, mV
     - residual at test, held, mV
   * - ff, 85 C, 1.75 V
     - 0.038 (0.039)
     - 1.801
     - 1.398
     - 0.229
     - 57.5, 51.6
     - 1.75
     - 11.47
     - 0.119, 0.131
   * - ss, -20 C, 1.85 V
     - 0.994 (0.994)
     - 1.892
     - 1.690
     - 0.195
     - 61.3, 58.0
     - 2.36
     - 13.48
     - 0.112, 0.195
   * - ss, -20 C, 1.75 V, res and cap low
     - 0.867 (0.866)
     - 1.810
     - 1.738
     - 0.223
     - 54.0, 48.1
     - 1.70
     - 15.60
     - 0.141, 0.344
   * - ff, 85 C, 1.85 V, res and cap high
     - 0.070 (0.069)
     - 1.876
     - 1.396
     - 0.258
     - 65.0, 61.1
     - 2.49
     - 13.50
     - 0.018, 0.375

At fast_hot and 1.75 V, phase_equal read 0.362 deg worst and phase_unequal 0.684 deg worst over both swaps
and both samples, and the comparator's own noise bench read 0.106 deg at fast_hot and 1.75 V and 0.083 deg
at slow_cold and 1.85 V. The start-up times follow the 20 pF that now hold vbp and vbn.

The run on commit 480d956 (the comparator, the
op-amp, the network and the bias extracted, the trim path and the input switch schematic) had held every row
as well:

.. list-table::
   :header-rows: 1

   * - crossing
     - main, deg (1 kOhm mid-rail)
     - stress peak, V
     - boosted loads, V
     - jitter, deg
     - stability, follower, deg
     - startup, us
     - trim range, mV
     - residual at test, held, mV
   * - ff, 85 C, 1.75 V
     - 0.277 (0.277)
     - 1.775
     - 1.404
     - 0.228
     - 57.5, 51.6
     - 0.46
     - 11.53
     - 0.132, 0.121
   * - ss, -20 C, 1.85 V
     - 1.063 (1.063)
     - 1.888
     - 1.721
     - 0.195
     - 61.3, 58.0
     - 0.16
     - 13.55
     - 0.132, 0.216
   * - ss, -20 C, 1.75 V, res and cap low
     - 0.797 (0.797)
     - 1.775
     - 1.746
     - 0.222
     - 54.0, 48.1
     - 0.51
     - 15.69
     - 0.163, 0.366
   * - ff, 85 C, 1.85 V, res and cap high
     - 0.030 (0.028)
     - 1.881
     - 1.403
     - 0.257
     - 65.0, 61.1
     - 0.17
     - 13.54
     - 0.027, 0.366

The first run of the drawn blocks read 44.4 deg on the follower at ss with low resistors and capacitors,
which the larger damping load fixed (design notes). Before the blocks were drawn, on the first drawing of
the comparator and before the test condition ran at 27 C, the same crossings read:

.. list-table::
   :header-rows: 1

   * - crossing
     - main, deg (1 kOhm mid-rail)
     - stress peak, V
     - boosted loads, V
     - jitter, deg
     - stability, deg
     - startup, us
     - trim range, mV
     - residual at test, held, mV
   * - ff, 85 C, 1.75 V
     - 2.004 (2.520)
     - 1.754
     - 1.404
     - 0.270
     - 58.9
     - 0.37
     - 12.95
     - 0.064, 0.074
   * - ss, -20 C, 1.85 V
     - 1.347 (1.376)
     - 1.877
     - 1.752
     - 0.183
     - 67.0
     - 0.19
     - 12.64
     - 0.093, 0.092
   * - ss, -20 C, 1.75 V, res and cap low
     - 0.020 (0.402)
     - 1.781
     - 1.742
     - 0.259
     - 58.2
     - 0.42
     - 17.91
     - 0.099, 0.152
   * - ff, 85 C, 1.85 V, res and cap high
     - 2.896 (2.784)
     - 1.876
     - 1.397
     - 0.245
     - 67.2
     - 0.22
     - 12.69
     - 0.055, 0.138

On commit 480d956, at fast_hot and 1.75 V, phase_equal read 0.424 deg worst and phase_unequal 0.752 deg worst over both swaps
and both samples, and the comparator's own noise bench read 0.106 deg at fast_hot and 1.75 V and 0.083 deg
at slow_cold and 1.85 V.

Run time
--------

``.ci/run`` on a clean clone of commit c98bf3b with an empty HOME, alone on the machine's 8 threads, passed in
23.2 minutes and used 9,756 CPU-seconds (9,643.6 user and 112.5 system, by /usr/bin/time) against the budget
of 11,000. That covers the tests, the six configurations with their DRC, LVS and extractions, and every
planted fault. The table gives each channel bench's time in that run, summed from each run's own time: the
staged benches print their wall time and the decks ngspice's elapsed time. With eight runs on eight threads
a run's wall time exceeds its CPU time, so the column sums to more than the benches' share of the CPU
total. The flow's CPU time was 264 to 278 s when measured alone on an earlier design.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - mean, s
     - most, s
     - seconds
   * - phase_unequal
     - 12
     - 179.3
     - 207.6
     - 2151
   * - trim
     - 60
     - 34.8
     - 46.3
     - 2085
   * - main
     - 6
     - 276.0
     - 295.0
     - 1656
   * - model
     - 6
     - 201.6
     - 259.7
     - 1209
   * - phase_equal
     - 6
     - 169.6
     - 196.6
     - 1017
   * - trim_offset
     - 3
     - 234.7
     - 239.4
     - 704
   * - stress
     - 3
     - 135.9
     - 137.6
     - 408
   * - power
     - 1
     - 41.7
     - 41.7
     - 42
   * - rejection
     - 3
     - 13.2
     - 15.5
     - 40
   * - jitter
     - 3
     - 3.7
     - 4.5
     - 11
   * - startup
     - 3
     - 2.0
     - 2.2
     - 6
   * - stability
     - 3
     - 1.0
     - 1.1
     - 3
   * - all
     - 109
     -
     -
     - about 9,330

The channel's sign-off took 1,292 s of wall time for its rows and 33 s for its four planted faults, and
the five drawn blocks' configurations (DRC, LVS, extraction, their rows and faults) a minute or less each.
tp_trim's row takes 30 runs of about 2 s.

The drawn trim path was timed before it went into the channel benches, side by side under the same load
on the machine: the phase steps of one phase_unequal run at tt took 119.8 s on its merged extraction
against 111.4 s on its schematic, and a trim run at slow_cold 33.0 s against 31.4 s, about 7 % and 5 %
more (design notes, Channel runs slower on the drawn trim path). The output hold and the bias capacitors add
34 devices a channel. Against the run on commit 480d956 the channel benches' own times rose by 2 % (phase_equal)
to 24 % (model), main by 17 %, and the whole of ``.ci/run`` used 9,828 CPU-seconds on commit e418c7a and
9,756 on c98bf3b. A second clean-clone run on commit c1490cf, with the same circuits and benches and
nothing else running, passed in 28.2 minutes but used 11,859 CPU-seconds (11,730.3 user and 128.3 system),
its phase runs 34 to 42 % slower than the first run's, so the CPU time of the same work varies by a fifth
on this machine's shared cores. A third clean-clone run, on commit 7f7b11a with the same circuits and
benches, passed in 37.4 minutes but used 16,291 CPU-seconds (16,129.4 user and 161.2 system), which on
two cores would take about 136 minutes, past CI's 120. A fourth, on commit fde6c3c, whose only change to a
circuit was the trim path's substrate strip moved 0.1 um, passed in 71.7 minutes and used 31,068
CPU-seconds (30,853.4 user and 215.1 system). Its runs took 2.5 to 3.6 times as long as in the table
(phase_unequal 626.0 s a run, trim 117.3 s, main 811.8 s) with negligible steal time, which points to a
slower machine rather than to the change. No cheaper bench was made to pay for the rise, and the budget
stands in signoff/pending.

A faster solver tolerance was tried as a way to pay for the extraction and refused: with reltol at 5e-4
in place of 1e-4 a phase_unequal run at tt took about a third less time, but its step errors moved by up to
0.11 deg, so every bench keeps 1e-4.

The make targets outside CI cost more. ``make ripple`` (40 runs) took 7,739 seconds of run time on commit
0e986fa with three runs at a time beside other simulations; ``make curves`` took 7,450 CPU-seconds, and
``make spread`` (20 phase_equal runs) and ``make ripple-lead`` (20 runs) took 9,970 and 20,450 seconds of
run time on commit 0af596b on a machine loaded about twice over.
