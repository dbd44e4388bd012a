# turn-phase

turn-phase is a phase-readout channel, a hard macro for SKY130 flexural-plate-wave sensor chips. A
band-pass filter and a comparator square the sensor's 1 MHz tone so that the output's rising edge carries
its phase. A chip holds a sensing and a reference channel, and its timer reads the phase difference of their
rising edges.

The comparator's offset is trimmed by bulk-voltage boosting. Its decision stage is continuous-time, with
diode-connected and cross-coupled PMOS loads in two n-wells. Raising one well above VDD from a resistor-string
DAC on the 3.3 V trim rail raises that side's threshold and moves the rising-edge trip. A SystemVerilog search
finds the well and a 5-bit code at test with the input shorted, shifts them out, and fuse pins hold them at
every corner.

## Block diagram

```
                 VDD 1.75 to 1.85 V                                      VTRIM 3.2 to 3.4 V
 in --[nfet series, closes late]--x--[ MFB band-pass, drawn op-amp and network ]--f--[ comparator, drawn ]--[ hold ]-- out --> timer, trim logic
      [dummy load while open]     |   R2 returns to vss through a switch   |  preamp, resistor loads
 vcm --[TG shunt, trim mode]------+   that opens in trim mode              |  decision stage, L = 0.15 um PMOS
  |                                   op-amp input on vcm_quiet            |  loads, side A in well A, B in well B
  +--[ 1.14 MOhm ]--+-- vcm_quiet, 13 pF, tied to vcm in trim mode         |  buffer to CMOS
                    |                                                      |
 vref (tied to vcm_quiet) --[ follower, second op-amp, damped ]------------(-)
                        ^ vbn vbp                                  wella  wellb (4 pF each)
                  [ beta multiplier, drawn, bias_ok ]                ^      ^   trim path drawn as tp_trim
 VTRIM --[Rs]--+ t31, 0.59 V above VDD                               |      |
               [ 31 graded res_high_po segments ] -----> [ g5v0d10v5 PMOS tree, well demux, VDD ties ]
 VDD ----------+ t0                                                  ^ q, qb on VTRIM   n-well = max(VDD, VTRIM)
                          [ 6 level shifters, clamped to code 0 by hold until VDD and bias are up ]
                                                                     ^ sel, b4..b0, trim
 clk rst_n start fuse_sel fuse_code[4:0] --> [ trim_search ] --> sdo done busy
                                  cmp <-- out
```

## Results

The table is spec/table.md of the turnphase sign-off in `.ci/run` on a clean clone of commit c98bf3b, which
ended SIGNOFF PASS, with the extracted layouts of the comparator, the op-amp, the filter's network, the bias
and the trim path in every channel bench, and the schematics of the input switch, the output hold and the
channel's own capacitors. signoff words every status as "on the schematic" because those are schematics. The
mismatch rows use 20 fixed seeds for trim and 2 for the phase and model rows at each corner. The flow rows
come from the routed layout of the trim logic. The two stretch rows follow the flow rows, and the last seven
rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase-difference error, -90 to 90 deg in 45 deg steps, both inputs 100 mVpk, both channels trimmed; comparator extracted | at most 2 | 0.4522 | deg | slow_cold sample 1 | 0.0019 | 0.4522 | met on the schematic |
| Phase-difference error, -90 to 90 deg in 45 deg steps, sensing 40 mVpk and reference 150 mVpk (swap 0) and the reverse (swap 1) | at most 3.5 | 0.9529 | deg | slow_cold swap=0 sample 1 | 0.0282 | 0.9529 | met on the schematic |
| Residual rising-trip offset after trim, with the code the search picks, at 1.8 V and 27 C on each process corner's die | at most 0.5 | 0.2833 | mV | fast_hot sample 17 | 0.0025 | 0.2833 | met on the schematic |
| Residual rising-trip offset with the code found at 1.8 V and 27 C held at the corner's supplies and temperature | at most 1.2 | 0.5244 | mV | slow_cold sample 16 | 0.0025 | 0.5244 | met on the schematic |
| Trim range before trim: rising-trip shift at full code on each well, the smaller of the two | at least 6 | 8.9538 | mV | tt sample 15 | 8.9538 | 15.436 | met on the schematic |
| Peak voltage across any pfet_01v8's gate oxide or junctions, boosted wells included, at power-up and in trim mode | at most 1.95 | 1.8713 | V | fast_hot | 1.8099 | 1.8713 | met on the schematic |
| Edge jitter at 20 mVpk, estimated from .noise at the trip point; comparator extracted | at most 0.5 | 0.22771 | deg | fast_hot | 0.15057 | 0.22771 | met on the schematic |
| Power per channel from both rails, 100 mVpk tone, normal mode | at most 1.6 | 1.3661 | mW | tt | 1.3661 | 1.3661 | met on the schematic |
| The model against the transistors on phase error at 100 mVpk, the same channel pair | at most 0.3 | 0.1146 | deg | tt sample 1 | 0.0696 | 0.1146 | met on the schematic |
| Whole circuit with the trim logic live: both channels trim themselves, then read +45 deg at 40 and 150 mVpk | at most 3.5 | 0.5793 | deg | tt | 0.5793 | 0.5793 | met on the schematic |
| The same whole-circuit run at every corner | at most 3.5 | 1.003 | deg | slow_cold | 0.1427 | 1.003 | met on the schematic |
| Phase margin of the op-amp's loop inside the band-pass filter | at least 45 | 57.662 | deg | fast_hot | 57.662 | 60.781 | met on the schematic |
| Beta-multiplier start-up: time from the core supply reaching 1.6 V to the bias current within 10% of its final value, slow and fast ramps | at most 10 | 2.41 | us | slow_cold | 0 | 2.41 | met |
| Failed checks of the self-checking trim-search bench and its reset test in Icarus (any unknown output fails) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed trim-search logic at the slow and fast Liberty corners, 5% derate | at least 0 | 57.585 | ns | tt | 57.585 | 57.585 | met |
| Worst hold slack of the routed trim-search logic at the slow and fast Liberty corners, 5% derate | at least 0 | 0.1722 | ns | tt | 0.1722 | 0.1722 | met |
| Routing and DRC violations of the routed trim-search logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Phase-difference error at 100 mVpk, typical | at most 1 | 0.3204 | deg | tt sample 1 | 0.0082 | 0.3204 | met on the schematic (stretch) |
| Residual rising-trip offset after trim at 1.8 V and 27 C on each process corner's die | at most 0.25 | 0.2833 | mV | fast_hot sample 17 | 0.0025 | 0.2833 | missed on the schematic (stretch) |
| Rejection of ripple at 1 MHz between vcm and vss, referred to the channel input, codes 0, A/31 and B/31 | at least 20 | 29.15 | dB | fast_hot | 29.15 | 33.04 | met on the schematic |
| Rejection of ripple at 1 MHz on VDD with a quiet mid-rail, referred to the channel input, codes 0, A/31 and B/31 | at least 40 | 44.84 | dB | slow_cold | 44.84 | 59 | met on the schematic |
| Rejection of ripple at 1 MHz on VTRIM with a quiet mid-rail, referred to the channel input, codes 0, A/31 and B/31 | at least 40 | 46.81 | dB | fast_hot | 46.81 | 79.33 | met on the schematic |
| Phase margin of the reference follower's loop, with its damping load and the comparator's threshold input | at least 45 | 51.955 | deg | fast_hot | 51.955 | 57.05 | met on the schematic |
| Whole circuit with the trim logic live and the shared mid-rail source at 1 kOhm: both channels trim themselves, then read +45 deg at 40 and 150 mVpk | at most 3.5 | 1.0034 | deg | slow_cold mid_ohm=1000 | 0.1421 | 1.0034 | met on the schematic |
| Residual rising-trip offset after trim with a systematic offset on vref during the search, totals of 1, 3, 5 and 5.8 mV at the channel input of either sign, at 1.8 V and 27 C on each process corner's die | at most 0.5 | 0.2917 | mV | slow_cold | 0.0034 | 0.2917 | met on the schematic |

Each change of the device list draws different dies from the same seeds, so a row's sample is not the same
die as in an earlier run. On commit 480d956, before the trim path was drawn and the rejection and trim-exit
repairs were made, the phase rows read 0.942 and 1.273 deg, VDD rejection 40.43 dB at A/31 and slow_cold,
start-up 0.43 us and main 0.956 deg at slow_cold. The 20 pF capacitors that hold vbp and vbn against VDD's
ripple (design notes, VDD rejection met by 0.43 dB at A/31) slow the bias's start-up to 2.41 us at
slow_cold, against the row's 10 us, and the output hold adds 0.14 ns to out's edge in both channels alike.

The stretch row on the residual at test is missed at 0.283 mV against 0.25 mV and stands in signoff/pending.
The taps are graded for fine steps out to 6.5 mV at the input on every die, so that a systematic offset
anywhere in the range trims within 0.5 mV (0.292 mV worst on the systematic-offset row), and the search stops
at the first code past zero, so a residual can reach one step. The steps are 0.36 mV at most on the tt dies
and 0.48 mV on the fast_hot dies but up to 0.58 mV on the slow_cold dies (doc/characterisation.rst,
Characterisation curves).

In the same run the stress bench's boosted loads (picked by their body nets) peaked at 1.705 V, gate to body
with both supplies rising together on the 1 us ramp at slow_cold (1.581 V at tt, 1.397 V at fast_hot), and with VDD first the
trim pin drew 22.3 to 42.3 uA for the two channels' strings. One of the trim bench's 60 runs, slow_cold
sample 8, is marked as a wrong-well pick: its offset was 0.019 mV and the search ended at code 0, where the
well does not matter, with a residual of 0.019 mV. Offsets before trim, referred to the channel input at the
test condition, ran from -1.12 to 2.11 mV over the three corners' dies (tt -0.65 to 1.14 mV), and the codes
found from A/7 to B/3.

The main bench sets the two thresholds 9 mV either side of vcm at the comparator, 3 to 4 mV at the input
over the corners' gains, so its codes fall among the fine taps (A/13 to A/19 and B/10). It reads ten cycles
from 20 us after the later channel leaves trim mode, the datasheet's wait, and the tones across that window
were 39.4 to 40.3 mVpk and 150.1 to 150.6 mVpk at the three corners. At every corner out neither rose nor
fell in either channel between trim's fall and the series switch closing 3.67 to 6.39 us later.

Each drawn block's own configuration ended SIGNOFF PASS in the same CI run: DRC clean in the kit's KLayout
deck and in Magic's full rules, LVS matched, the locked row met on the extracted netlist, and the planted
layout fault refused by LVS. Neither deck flags the kit's 0.18 um from the 5 V marker (hvi) to thin-oxide
diffusion or tap (diff/tap.23), so the tests check that rule on each drawn block.

| block | area, um2 | wiring, fF | locked row, extracted | matching |
|---|---|---|---|---|
| tp_comparator | 7151.5 | 323.3 | noise 0.084 to 0.105 deg over tt, slow_cold and fast_hot, worst at fast_hot (at most 0.5) | preamp and decision pairs common-centroid with dummies, loads interdigitated, wells A and B mirrored |
| tp_opamp | 4260.8 | 445.3 | phase margin in the filter 61.1 to 63.9 deg (at least 45), worst at fast_hot | both halves of the input pair and the mirror common-centroid with dummies, tail and its diode interleaved from one 4/2 unit |
| tp_bpf_network | 39878.4 | 1916.9 | centre 963.2 kHz at tt (950 to 1050) | R1, R2 and R3 from one unit with their centroids on the middle column and end dummies, C1 and C2 interleaved ABBA on one bottom plate |
| tp_bias | 8368.5 | 498.1 | start-up 2.41 us worst, at slow_cold, with the channel's 20 pF on vbp and vbn (at most 10) | xm1's unit amid xm2's sixteen, the three PMOS units as A B C C B A, the resistor between dummies |
| tp_trim | 33740.6 | 4038.4 | DAC top 0.6535 V above VDD worst over ten draws a corner at 1.75 V and 3.4 V, at slow_cold (at most 0.66); the idle well within 0.03 uV of VDD | the 31 string segments and the 47 series units in one array of 1.41 um bodies with their resistance-weighted centroids together and a dummy at each end; the tree in one thick-oxide n-well on its own net, 2 um from every other n-well; the shifters in a column beside their tree levels; wells A and B, their capacitors, selects and ties mirrored, the pins on one edge at the comparator's well-pin pitch |

The network's centre reads 963.2 kHz extracted against 1012.3 kHz on its schematic because Magic counts the
metal4 over metal3 overlap across each MIM's area as well as the MIM itself, about 4.7 % (design notes). The
channel benches simulate each block's extraction with a transistor's parallel fingers merged into one
device by layout/merge.py, which signoff matches against the schematic.

![comparator layout](doc/tp_comparator_layout.png)
![op-amp layout](doc/tp_opamp_layout.png)
![network layout](doc/tp_bpf_network_layout.png)
![bias layout](doc/tp_bias_layout.png)
![trim path layout](doc/tp_trim_layout.png)

Characterisation beyond the rows is in doc/characterisation.rst: ripple at the tone's frequency, the
trim exit, clock and power-up, the model, the logic through the flow, the characterisation curves, the
long records, the phase spread of a pair, the corner crossings and the run time.

## Commands

On a fresh machine with the kit, ngspice, Icarus, Magic and OpenROAD-flow-scripts installed:

| command | what it does |
|---|---|
| `make main` | installs the Python packages, builds the logic and the layout and runs the main bench at tt |
| `make test` | installs the Python packages, builds the logic and the layout and runs the tests of the extraction code, the model and the yield record |
| `make logic` | the trim search's self-checking bench in Icarus |
| `make layout` | draws the comparator, the op-amp, the filter's network, the bias and the trim path in Magic into build/layout |
| `make merged` | extracts each drawn block with signoff and merges its parallel fingers into build/merged, the netlists the channel benches simulate |
| `make flow` | the trim search through the stock OpenROAD flow on sky130hd, into build/flow |
| `make curves` | the characterisation curves of one channel at the three corners, 20 samples each, into build/curves/curves.json |
| `make records` | the model's long records: phase error with noise, and trim yield over drawn dies |
| `make plots` | the datasheet's plots in doc/, from the curves, a phase_equal run, a model run and the yield record (each made where missing) |
| `make breakdown CORNER=tt SAMPLE=2` | splits each pair's phase error into its shares, for samples 1 to SAMPLE, on the drawn blocks (SCHEMATIC=1 for the schematics) |
| `make spread-blocks` | the spread of ten phase_equal samples with every block drawn, then with the op-amp's, the network's and the bias's schematic in turn |
| `make pair-filters` | the two filters' phase difference at 1 MHz over 60 dies at tt and slow_cold |
| `make comparator-delay` | the schematic comparator's delay spread over 40 slow_cold dies, with the mismatch of each device group alone |
| `make spread` | ten-sample phase_equal runs at tt and slow_cold and the spread of the pair error |
| `make crossings` | the channel benches at the corner crossings that the locked corners leave out |
| `make ripple` | phase_unequal's runs with 1 mVpk at 1 MHz on the mid-rail source and with 30 mVpk on the core supply, at two ripple phases, tt and slow_cold, two samples (benches/ripple.toml) |
| `make ripple-lead` | the same with each phase step begun after a 50 us lead-in, from the periodic state of the filtered mid-rail |
| `make rejection-breakdown` | the rejection deck with each group of blocks on supply nets of its own, at the three corners |
| `make exit` | the trim mode's exit with the tone off and on at the three corners, and its waveforms in build/exit |
| `make clock` | main at the least trim clock (1 MHz) and with the clock stopped after both searches, at tt |
| `make powerup` | main from a power-up, with start at the least delay the datasheet allows, at tt |
| `make placement RECORDS_OUT=...` | the model's phase error per 0.1 % of RC and per kelvin between the two channels, on a model run's filters |
| `bash .ci/run` | CI: tests, then the whole sign-off of every configuration and the pending list |

`make records` and `make plots` take their model runs from RECORDS_OUT and their phase runs from PHASE_OUT.
Pointed at a sign-off run (`make plots PHASE_OUT=build/signoff/turnphase RECORDS_OUT=build/signoff/turnphase`),
they simulate nothing beyond the curves.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It has six configurations.
`signoff run signoff/turnphase.toml` runs every channel bench at the typical, slow_cold and fast_hot
corners, with fixed-seed mismatch where a row asks for samples, and judges each figure against the locked
rows and the project's own rows (rejection of ripple at 1 MHz from vcm, VDD and VTRIM, the follower's phase
margin, main on a 1 kOhm mid-rail source, and the residual with a systematic offset across the trim range).
Every channel bench simulates the extracted layouts of the comparator, the op-amp, the filter's network,
the bias and the trim path, and the schematics of the input switch, the output hold and the channel's own
capacitors. Each extraction reaches the benches with
the parallel fingers of a transistor merged into one device by layout/merge.py (`make merged`), which keeps
every width, junction area and capacitor, and signoff checks the merged netlist against the schematic. It
also runs the model bench, takes the trim logic through the stock OpenROAD flow and plants the channel's
faults. `signoff run signoff/tp_comparator.toml`, `signoff/tp_opamp.toml`, `signoff/tp_bpf_network.toml`,
`signoff/tp_bias.toml` and `signoff/tp_trim.toml` check each drawn block alone: DRC, LVS, extraction, its locked row and a planted
layout fault. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN would mean that every failure stands in signoff/pending, which lists the rows not met yet and
the parts not built yet. The locked limits of the drawn macro (signoff/tp_channel.limits.toml) wait there
for its layout, which is not drawn yet, so no configuration includes them.

The datasheet (doc/datasheet.rst) gives the pins, operating conditions, electrical characteristics, the
trim procedure at test and the application notes.

Planted faults, each a patch in tests/faults/ that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| startup_never_fires | the start-up device's gate tied to vss, in the bias's schematic and layout alike | startup row (turnphase): 16.6 us at slow_cold against 10 |
| short_resistor_units | the filter's resistor units drawn at half length, in the network's schematic and layout alike, so the centre moves near 2 MHz | jitter row (turnphase): 0.77 deg at fast_hot against 0.5 |
| direct_steps | the search steps codes without bridge codes | logic bench (turnphase) |
| raw_mid_rail | the filter's op-amp takes its non-inverting input from vcm instead of the filtered mid-rail | rejection_vcm row (turnphase): -9.36 to -9.93 dB against 20 |
| one_nwell | wells A and B drawn as one n-well | LVS (tp_comparator) |
| open_load_diode | the op-amp's mirror diode strips stop short of the gate line, so xload1's drain floats | LVS (tp_opamp) |
| floating_c1_unit | one C1 unit loses its via4, so its top plate floats and C1 has five units of six | LVS (tp_bpf_network) |
| pmos_gates_open | the via stack from the vbp riser onto the bias's PMOS gate bar left out | LVS (tp_bias) |

## Blocks

| block | file | design |
|---|---|---|
| tp_bias | circuits/tp_bias.spice, layout/tp_bias.tcl | beta multiplier with k = 16 on sixteen 8/8 NMOS units around a unit diode and three 48/4 PMOS units common-centroid, about 0.19 V on its res_high_po with a dummy either side, vbn from a unit diode fed by a PMOS unit, start-up branch, bias_ok from a supply sense and the running bias; drawn in Magic |
| tp_opamp | circuits/tp_opamp.spice | two-stage Miller op-amp, NMOS pair 48/2 with each device split 1.5 to 0.5 along its length and the Miller current entering at the split, tail of about 80 uA from a local diode fed from vbp by two PMOS units, 200 uA output stage on a 104/1 PMOS, 1.35 pF Miller capacitor; input pair and mirror common-centroid with dummies, tail and its diode from one 4/2 unit; drawn in Magic |
| tp_bpf_network | circuits/tp_bpf_network.spice, layout/tp_bpf_network.tcl | the filter's network: R1 10.35 kOhm, R2 6.21 kOhm and R3 62.10 kOhm as 5, 3 and 30 equal res_high_po units of 5.73 by 35.255 um with a common centre and end dummies, R2 to vss through a 32/0.15 return switch that opens in trim mode, C1 = C2 = 10 pF as six MIM units each interleaved on one bottom plate, and the quiet mid-rail, vcm through about 1.14 MOhm and 10 pF, which a 40/0.15 NMOS ties to vcm in trim mode; drawn in Magic |
| tp_bpf | circuits/tp_bpf.spice | the multiple-feedback band-pass, the network around the op-amp, whose input sits on vcm_quiet, and the return switch's inverter |
| tp_inputsw | circuits/tp_inputsw.spice | 14/0.15 nfet series switch that closes 3.6 to 6.3 us after trim falls, once the filter's input node has discharged; a 12 kOhm and 6.5 pF dummy load on the sensor while it is open; shunt to vcm in trim mode, closed only once the series switch is open; brings out the series switch's gate for the output hold |
| tp_comparator | circuits/tp_comparator.spice, layout/tp_comparator.tcl | resistor-loaded NMOS preamp, decision stage with loads in wells A and B, output-steered hysteresis current, buffer; drawn in Magic |
| tp_trim | circuits/tp_trim.spice, layout/tp_trim.tcl | the trim path as one block: the DAC, the switch tree, six level shifters, the hold stage that clamps them to code 0 until VDD and the bias are up, and a 2.9 pF MIM on each well; drawn in Magic |
| tp_trimdac | circuits/tp_trimdac.spice | 31-segment res_high_po string hanging from VDD, and a series resistor of 47 units of the string's mean segment length, so that heads and bodies share the string's proportions and the top sits 0.395 of the way to VTRIM at every temperature; graded for fine steps out to 6.5 mV at the channel input at the test condition on every process die, with five coarse codes above |
| tp_switchtree | circuits/tp_switchtree.spice | five-level g5v0d10v5 PMOS tree, well demux, VDD ties, n-well on the higher rail (written by circuits/switchtree.py) |
| tp_levelshift | circuits/tp_levelshift.spice | cross-coupled g5v0d10v5 shifter with a code-0 clamp on the trim rail |
| tp_channel | circuits/tp_channel.spice | the macro: the reference follower, a second tp_opamp with a 2 kOhm and 7.2 pF damping load, drives the comparator's threshold from vref; the output hold keeps out low from trim's fall until the series switch has closed and the comparator's output has been low; 20 pF from vbp to VDD and from vbn to vss and 3 pF on vcm_quiet for VDD rejection |
| trim_search | rtl/trim_search.sv | the search, fuse pass-through, sdo frame |

Ports of tp_channel:

| port | direction | domain | meaning |
|---|---|---|---|
| vdd, vss | supply | | core supply 1.75 to 1.85 V |
| vtrim | supply | | trim rail 3.2 to 3.4 V, kept up in normal operation |
| vcm | input | analog | mid-rail reference, shared by both channels |
| vcm_quiet | output | analog | the channel's filtered mid-rail, for vref |
| vref | input | analog | comparator threshold through the follower, tied to vcm_quiet in the application |
| in | input | analog | sensor output, 0 V DC |
| out | output | VDD | squared tone, phase on the rising edge |
| trim | input | VDD | high in trim mode: input opened and shorted to vcm, vcm_quiet tied to vcm |
| sel, b4..b0 | input | VDD | well (1 selects B, which raises the rising trip) and code |

## Trim search

The search runs at 1.8 V, 27 C and a 3.3 V trim rail on a 10 MHz clock. On a rising edge of start it
enters trim mode at B/31 and waits 84 clocks, long enough for the filter's ring after the input is shorted
to die below a fine step. A high output there means the offset is beyond range (sat). It then reads code 0
after 12 clocks, because the trip there can sit within a step of zero. A high output sends it up well B,
otherwise up well A.

Well A is stepped up from code 1 until the output rises. Well B is read at B/26, the top fine code, and then
at B/13, and stepped down from wherever the output stayed low, so that it stops at the first high below.
A high at B/13 is first cleared at B/31, which lifts the trip clear of the hysteresis. Reads at the fine
codes (26 and below) wait 7 clocks and the others 8. The reads after well B's jumps, and after a bridge eight
or more codes from its target, wait 12 clocks as the code-0 read does, because the well then swings by a
large part of the boost. A high counts only if a second read 6 clocks later agrees, so that a ring that has
gone again does not stop the search. Each step goes through a bridge code that only adds or only clears
bits, because the level shifters rise more slowly than they fall and a direct step can pass through a code
that latches the comparator high. The longest search, up well A to sat, ends near 39 us after start.

The search shifts sel, the code (MSB first) and sat out on sdo, one bit a clock while done is high, then
leaves trim mode and passes the fuse pins to the DAC. In trim mode the input is opened and shorted to vcm,
vcm_quiet is tied to vcm so that both of the comparator's inputs see the same mid-rail, and R2's return to
vss is opened, so that the shorted input draws no current from the shared mid-rail once the filter's input
node has charged. Two channels can therefore trim together on one mid-rail source. On leaving trim mode the
series switch closes only once the filter's input node has discharged through R2, 3.6 to 6.3 us later,
which keeps the exit from ringing the sensor. While the switch is open the filter rings from that discharge, so out is held low
from trim's fall until the switch has closed and the comparator's output has been low, and its first rise
after the exit is a tone edge.

## Benches

| bench | kind | what it measures |
|---|---|---|
| main | staged command | both channels trim themselves on a 10 MHz clock with the tone on and the thresholds 9 mV either side of vcm, then read +45 deg at 40 and 150 mVpk over ten cycles from 20 us after the later exit, the datasheet's wait; the shared mid-rail source is 100 Ohm, and 1 kOhm for the row main_shared_mid_rail |
| phase_equal, phase_unequal | staged command | both channels trimmed at the test condition, then every 45 deg step from -90 to 90 deg at the corner |
| trim | staged command | search at the test condition, then trips at code 0, A/31, B/31 and the held code at the test condition and at the corner; also wrong-well picks |
| model | staged command | search at the test condition, then op-amp offsets, each filter's .ac, each comparator's trip at its held code and at code 0, its delay on ramps at 0.75 and 2.8 V/us and its noise; the model predicts -45 and +45 deg at 100 mVpk on the held codes, and at code 0 with the thresholds 3 mV either side of vcm, against a transistor run of the same pair |
| trim_offset | staged command | the trim bench on one die a corner with vref shifted from the operating point on, for totals of 1, 3, 5 and 5.8 mV of either sign at the channel input, and the residual read against that offset |
| rejection | staged command | .ac at 1 MHz 4 mV below the rising trip, at codes 0, A/31 and B/31: the transfers from vcm, VDD and VTRIM to the decision stage's differential output over that from the channel input, with a quiet mid-rail for VDD and VTRIM |
| stress | command | every pfet_01v8 found in the netlist, on six power-up sequences with code 31 on each well and during a search; also the boosted loads' own peak, picked by their body nets |
| jitter | deck | .noise at the preamp outputs, referred to the comparator input and integrated to pi/2 times the preamp's bandwidth |
| power | deck | both rails, 100 mVpk, normal mode, transient average per channel |
| stability | deck | Tian's probe at the op-amp output inside the filter, and at the follower's output with its damping load |
| startup | deck | bias current within 10% on 1 us and 100 us VDD ramps |
| logic | command | the trim search's Icarus bench, failures |
| flow | command | the trim search through the stock flow at the slow and fast Liberty corners: worst setup and hold slack and routing violations |
| noise (tp_comparator) | deck | the drawn comparator alone on its extracted netlist, biased by tp_bias, .noise at the preamp outputs as degrees at 20 mVpk through a gain of 2 |
| stability (tp_opamp) | deck | the drawn op-amp's extracted netlist in the filter with the network's schematic, Tian's probe at its output, and as the follower (benches/stability.sp, with the other blocks' schematics included by the configuration) |
| filter (tp_bpf_network) | deck | .ac of the filter with the drawn network's extracted netlist and the op-amp's schematic at the channel's operating point, the centre at the peak gain (benches/network_centre.sp) |
| startup (tp_bias) | deck | the drawn bias's extracted netlist on 1 us and 100 us VDD ramps (benches/startup.sp) |
| breakdown | staged command | filter phase at 1 MHz, op-amp offset, comparator delay and residual trip of each channel at 40, 100 and 150 mVpk, beside the pair's signed error (benches/spread.toml) |
| ripple, ripple_lead | staged command | phase_unequal's search and steps with ripple at 1 MHz on the mid-rail or core supply source, optionally after a lead-in (benches/ripple.toml, whose rows print figures and gate nothing) |
| exit, main_least_clock, main_clock_stops, main_powerup | staged command | the trim mode's exit, the trim clock's range, a clock that stops after trim and a start right after power-up (benches/trim_timing.toml, rows that gate nothing) |
| curves | staged command | one channel's offset, trip shift against code on each well, comparator delay against slope and filter response (benches/curves.toml, whose rows print figures and gate nothing) |

Icarus runs one analysis in an ngspice process, and one design a process. The staged benches
(benches/stages.py) therefore run the search in one ngspice process and the later analyses in another, on
the same netlist and mismatch seed, so that both see the same sample. The search and the test-condition
trips run at 27 C, set in each deck's own control block because ngspice ignores an option line inside a
sourced script. The model bench's pair is the phase benches' pair, sample for sample.
