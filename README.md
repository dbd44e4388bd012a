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
 in --[nfet series, closes late]--x--[ MFB band-pass, drawn op-amp and network ]--f--[ comparator, drawn ]-- out --> timer, trim logic
      [dummy load while open]     |   R2 returns to vss through a switch   |  preamp, resistor loads
 vcm --[TG shunt, trim mode]------+   that opens in trim mode              |  decision stage, L = 0.15 um PMOS
  |                                   op-amp input on vcm_quiet            |  loads, side A in well A, B in well B
  +--[ 1.14 MOhm ]--+-- vcm_quiet, 10 pF, tied to vcm in trim mode         |  buffer to CMOS
                    |                                                      |
 vref (tied to vcm_quiet) --[ follower, second op-amp, damped ]------------(-)
                        ^ vbn vbp                                  wella  wellb (4 pF each)
                  [ beta multiplier, drawn, bias_ok ]                ^      ^
 VTRIM --[Rs]--+ t31, 0.597 V above VDD                              |      |
               [ 31 graded res_high_po segments ] -----> [ g5v0d10v5 PMOS tree, well demux, VDD ties ]
 VDD ----------+ t0                                                  ^ q, qb on VTRIM   n-well = max(VDD, VTRIM)
                          [ 6 level shifters, clamped to code 0 by hold until VDD and bias are up ]
                                                                     ^ sel, b4..b0, trim
 clk rst_n start fuse_sel fuse_code[4:0] --> [ trim_search ] --> sdo done busy
                                  cmp <-- out
```

## Blocks

| block | file | design |
|---|---|---|
| tp_bias | circuits/tp_bias.spice, layout/tp_bias.tcl | beta multiplier with k = 16 on sixteen 8/8 NMOS units around a unit diode and three 48/4 PMOS units common-centroid, about 0.19 V on its res_high_po with a dummy either side, vbn from a unit diode fed by a PMOS unit, start-up branch, bias_ok from a supply sense and the running bias; drawn in Magic |
| tp_opamp | circuits/tp_opamp.spice | two-stage Miller op-amp, NMOS pair 48/2 with each device split 1.5 to 0.5 along its length and the Miller current entering at the split, tail of about 80 uA from a local diode fed from vbp by two PMOS units, 200 uA output stage on a 104/1 PMOS, 1.35 pF Miller capacitor; input pair and mirror common-centroid with dummies, tail and its diode from one 4/2 unit; drawn in Magic |
| tp_bpf_network | circuits/tp_bpf_network.spice, layout/tp_bpf_network.tcl | the filter's network: R1 10.35 kOhm, R2 6.21 kOhm and R3 62.10 kOhm as 5, 3 and 30 equal res_high_po units of 5.73 by 35.255 um with a common centre and end dummies, R2 to vss through a 32/0.15 return switch that opens in trim mode, C1 = C2 = 10 pF as six MIM units each interleaved on one bottom plate, and the quiet mid-rail, vcm through about 1.14 MOhm and 10 pF, which a 40/0.15 NMOS ties to vcm in trim mode; drawn in Magic |
| tp_bpf | circuits/tp_bpf.spice | the multiple-feedback band-pass, the network around the op-amp, whose input sits on vcm_quiet, and the return switch's inverter |
| tp_inputsw | circuits/tp_inputsw.spice | 14/0.15 nfet series switch that closes 3.6 to 6.3 us after trim falls, once the filter's input node has discharged; a 12 kOhm and 6.5 pF dummy load on the sensor while it is open; shunt to vcm in trim mode, closed only once the series switch is open |
| tp_comparator | circuits/tp_comparator.spice, layout/tp_comparator.tcl | resistor-loaded NMOS preamp, decision stage with loads in wells A and B, output-steered hysteresis current, buffer; drawn in Magic |
| tp_trimdac | circuits/tp_trimdac.spice | series resistor and 31-segment res_high_po string hanging from VDD, top 0.398 of the way to VTRIM, graded for fine steps out to 6.5 mV at the channel input at the test condition on every process die, 0.36 mV at most on the tt dies and up to 0.58 mV on the slow_cold dies, with five coarse codes above |
| tp_switchtree | circuits/tp_switchtree.spice | five-level g5v0d10v5 PMOS tree, well demux, VDD ties, n-well on the higher rail (written by circuits/switchtree.py) |
| tp_levelshift | circuits/tp_levelshift.spice | cross-coupled g5v0d10v5 shifter with a code-0 clamp on the trim rail |
| tp_channel | circuits/tp_channel.spice | the macro: the reference follower, a second tp_opamp with a 2 kOhm and 7.2 pF damping load, drives the comparator's threshold from vref, and 2.9 pF MIM on each well add to the switch tree's own load |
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
which keeps the exit from ringing the sensor.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It has two configurations.
`signoff run signoff/turnphase.toml` runs every channel bench at the typical, slow_cold and fast_hot
corners, with fixed-seed mismatch where a row asks for samples, and judges each figure against the locked
rows and the project's own rows (rejection of ripple at 1 MHz from vcm, VDD and VTRIM, the follower's phase
margin, main on a 1 kOhm mid-rail source, and the residual with a systematic offset across the trim range).
Every channel bench simulates the extracted layouts of the comparator, the op-amp, the filter's network and
the bias, and the schematics of the trim path and the input switch. Each extraction reaches the benches with
the parallel fingers of a transistor merged into one device by layout/merge.py (`make merged`), which keeps
every width, junction area and capacitor, and signoff checks the merged netlist against the schematic. It
also runs the model bench, takes the trim logic through the stock OpenROAD flow and plants the channel's
faults. `signoff run signoff/tp_comparator.toml`, `signoff/tp_opamp.toml`, `signoff/tp_bpf_network.toml` and
`signoff/tp_bias.toml` check each drawn block alone: DRC, LVS, extraction, its locked row and a planted
layout fault. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN would mean that every failure stands in signoff/pending, which lists the rows not met yet and
the parts not built yet.

The datasheet (doc/datasheet.rst) gives the pins, operating conditions, electrical characteristics, the
trim procedure at test and the application notes.

## Commands

On a fresh machine with the kit, ngspice, Icarus, Magic and OpenROAD-flow-scripts installed:

| command | what it does |
|---|---|
| `make main` | installs the Python packages, builds the logic and the layout and runs the main bench at tt |
| `make test` | installs the Python packages, builds the logic and the layout and runs the tests of the extraction code, the model and the yield record |
| `make logic` | the trim search's self-checking bench in Icarus |
| `make layout` | draws the comparator, the op-amp, the filter's network and the bias in Magic into build/layout |
| `make merged` | extracts each drawn block with signoff and merges its parallel fingers into build/merged, the netlists the channel benches simulate |
| `make flow` | the trim search through the stock OpenROAD flow on sky130hd, into build/flow |
| `make curves` | the characterisation curves of one channel at the three corners, 20 samples each, into build/curves/curves.json |
| `make records` | the model's long records: phase error with noise, and trim yield over drawn dies |
| `make plots` | the datasheet's plots in doc/, from the curves, a phase_equal run, a model run and the yield record (each made where missing) |
| `make breakdown CORNER=tt SAMPLE=2` | splits each pair's phase error into its shares, for samples 1 to SAMPLE, on the schematic comparator, whose devices its bias probes name |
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

## Results

The table is spec/table.md of the turnphase sign-off in `.ci/run` on a clean clone of commit 480d956, which
ended SIGNOFF PASS, with the extracted layouts of the comparator, the op-amp, the filter's network and the
bias in every channel bench and the schematics of the trim path and the input switch. signoff words every
status as "on the schematic" because those blocks are schematics. The mismatch rows use 20 fixed seeds for
trim and 2 for the phase and model rows at each corner. The flow rows come from the routed layout of the
trim logic. The two stretch rows follow the flow rows, and the last seven rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase-difference error, -90 to 90 deg in 45 deg steps, both inputs 100 mVpk, both channels trimmed; comparator extracted | at most 2 | 0.9416 | deg | slow_cold sample 1 | 0.0751 | 0.9416 | met on the schematic |
| Phase-difference error, -90 to 90 deg in 45 deg steps, sensing 40 mVpk and reference 150 mVpk (swap 0) and the reverse (swap 1) | at most 3.5 | 1.2733 | deg | slow_cold swap=0 sample 1 | 0.0257 | 1.2733 | met on the schematic |
| Residual rising-trip offset after trim, with the code the search picks, at 1.8 V and 27 C on each process corner's die | at most 0.5 | 0.311 | mV | slow_cold sample 5 | 0.0053 | 0.311 | met on the schematic |
| Residual rising-trip offset with the code found at 1.8 V and 27 C held at the corner's supplies and temperature | at most 1.2 | 0.5383 | mV | slow_cold sample 5 | 0.0053 | 0.5383 | met on the schematic |
| Trim range before trim: rising-trip shift at full code on each well, the smaller of the two | at least 6 | 9.002 | mV | tt sample 2 | 9.002 | 15.035 | met on the schematic |
| Peak voltage across any pfet_01v8's gate oxide or junctions, boosted wells included, at power-up and in trim mode | at most 1.95 | 1.8767 | V | fast_hot | 1.7857 | 1.8767 | met on the schematic |
| Edge jitter at 20 mVpk, estimated from .noise at the trip point; comparator extracted | at most 0.5 | 0.22692 | deg | fast_hot | 0.15016 | 0.22692 | met on the schematic |
| Power per channel from both rails, 100 mVpk tone, normal mode | at most 1.6 | 1.3662 | mW | tt | 1.3662 | 1.3662 | met on the schematic |
| The model against the transistors on phase error at 100 mVpk, the same channel pair | at most 0.3 | 0.1235 | deg | slow_cold sample 1 | 0.0657 | 0.1235 | met on the schematic |
| Whole circuit with the trim logic live: both channels trim themselves, then read +45 deg at 40 and 150 mVpk | at most 3.5 | 0.5489 | deg | tt | 0.5489 | 0.5489 | met on the schematic |
| The same whole-circuit run at every corner | at most 3.5 | 0.9559 | deg | slow_cold | 0.1882 | 0.9559 | met on the schematic |
| Phase margin of the op-amp's loop inside the band-pass filter | at least 45 | 57.662 | deg | fast_hot | 57.662 | 60.781 | met on the schematic |
| Beta-multiplier start-up: time from the core supply reaching 1.6 V to the bias current within 10% of its final value, slow and fast ramps | at most 10 | 0.43 | us | slow_cold | 0 | 0.43 | met |
| Failed checks of the self-checking trim-search bench and its reset test in Icarus (any unknown output fails) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed trim-search logic at the slow and fast Liberty corners, 5% derate | at least 0 | 57.585 | ns | tt | 57.585 | 57.585 | met |
| Worst hold slack of the routed trim-search logic at the slow and fast Liberty corners, 5% derate | at least 0 | 0.1722 | ns | tt | 0.1722 | 0.1722 | met |
| Routing and DRC violations of the routed trim-search logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Phase-difference error at 100 mVpk, typical | at most 1 | 0.715 | deg | tt sample 1 | 0.0751 | 0.715 | met on the schematic (stretch) |
| Residual rising-trip offset after trim at 1.8 V and 27 C on each process corner's die | at most 0.25 | 0.311 | mV | slow_cold sample 5 | 0.0053 | 0.311 | missed on the schematic (stretch) |
| Rejection of ripple at 1 MHz between vcm and vss, referred to the channel input, codes 0, A/31 and B/31 | at least 20 | 27.04 | dB | fast_hot | 27.04 | 30.92 | met on the schematic |
| Rejection of ripple at 1 MHz on VDD with a quiet mid-rail, referred to the channel input, codes 0, A/31 and B/31 | at least 40 | 40.43 | dB | slow_cold | 40.43 | 58.34 | met on the schematic |
| Rejection of ripple at 1 MHz on VTRIM with a quiet mid-rail, referred to the channel input, codes 0, A/31 and B/31 | at least 40 | 46.74 | dB | fast_hot | 46.74 | 82.41 | met on the schematic |
| Phase margin of the reference follower's loop, with its damping load and the comparator's threshold input | at least 45 | 51.955 | deg | fast_hot | 51.955 | 57.05 | met on the schematic |
| Whole circuit with the trim logic live and the shared mid-rail source at 1 kOhm: both channels trim themselves, then read +45 deg at 40 and 150 mVpk | at most 3.5 | 0.9558 | deg | slow_cold mid_ohm=1000 | 0.1876 | 0.9558 | met on the schematic |
| Residual rising-trip offset after trim with a systematic offset on vref during the search, totals of 1, 3, 5 and 5.8 mV at the channel input of either sign, at 1.8 V and 27 C on each process corner's die | at most 0.5 | 0.3221 | mV | slow_cold | 0.0075 | 0.3221 | met on the schematic |

Before the op-amp, the network and the bias were drawn the same rows read 0.515 and 0.828 deg on the phase
rows, 1.463 mW, 43.3 dB from VDD and 51.8 deg on the follower (commit 0af596b, comparator extracted). Each
change of the device list draws different dies from the same seeds, so a row's sample is not the same die
before and after. The phase rows moved most on sample 1 at tt and slow_cold, whose pairs now split 0.71 and
0.94 deg; `make spread` (Phase spread of a pair) gives the spread over ten dies. The drawn op-amp's output
stage and the bias's core are now fingers of 2, 8 and 12 um, which the kit's models bin apart from the
schematics' single wide devices, and the core power fell from 1.422 to 1.326 mW; that cause was not
isolated by a run of its own. VDD's rejection at A/31 sits 0.43 dB above its row at slow_cold (design notes,
VDD rejection of 36 dB at A/31 on the drawn bias).

The stretch row on the residual at test is missed at 0.311 mV against 0.25 mV and stands in signoff/pending.
The taps are graded for fine steps out to 6.5 mV at the input on every die, so that a systematic offset
anywhere in the range trims within 0.5 mV (0.322 mV worst on the systematic-offset row), and the search stops
at the first code past zero, so a residual can reach one step. The steps are 0.36 mV at most on the tt dies
and 0.48 mV on the fast_hot dies but up to 0.58 mV on the slow_cold dies (Characterisation curves). Before the grading the
fine steps were 0.09 to 0.18 mV at the input up to about 3.5 mV, and the same row read 0.188 mV.

In the same run the stress bench's boosted loads (picked by their body nets) peaked at 1.726 V, source to
body with VTRIM first on the 100 us ramp at slow_cold (1.404 V at tt, 1.591 V at fast_hot), and with VDD
first the trim pin drew 22.4 to 42.3 uA for the two channels' strings. One of the trim bench's 60 runs, tt
sample 19, is marked as a wrong-well pick: its offset was 0.005 mV and the search ended at code 0, where the
well does not matter, with a residual of 0.005 mV. Offsets before trim, referred to the channel input at the
test condition, ran from -1.77 to 2.62 mV over the three corners' dies (tt -1.06 to 1.50 mV), and the codes
found from A/9 to B/4.

The main bench sets the two thresholds 9 mV either side of vcm at the comparator, 3 to 4 mV at the input
over the corners' gains, so its codes fall among the fine taps (A/13 to A/19 and B/9 to B/10). It reads ten
cycles from 20 us after the later channel leaves trim mode, the datasheet's wait, and the tones across that
window were 39.4 to 40.3 mVpk and 150.1 to 150.5 mVpk at the three corners.

Each drawn block's own configuration ended SIGNOFF PASS in the same CI run: DRC clean in the kit's KLayout
deck and in Magic's full rules, LVS matched, the locked row met on the extracted netlist, and the planted
layout fault refused by LVS.

| block | area, um2 | wiring, fF | locked row, extracted | matching |
|---|---|---|---|---|
| tp_comparator | 7151.5 | 323.3 | noise 0.094, 0.084, 0.105 deg at tt, slow_cold, fast_hot (at most 0.5) | preamp and decision pairs common-centroid with dummies, loads interdigitated, wells A and B mirrored |
| tp_opamp | 4260.8 | 445.3 | phase margin in the filter 61.1 to 63.9 deg (at least 45), worst at fast_hot | both halves of the input pair and the mirror common-centroid with dummies, tail and its diode interleaved from one 4/2 unit |
| tp_bpf_network | 39878.4 | 1916.9 | centre 963.2 kHz at tt (950 to 1050) | R1, R2 and R3 from one unit with their centroids on the middle column and end dummies, C1 and C2 interleaved ABBA on one bottom plate |
| tp_bias | 8368.5 | 498.1 | start-up 0.43 us worst, at slow_cold (at most 10) | xm1's unit amid xm2's sixteen, the three PMOS units as A B C C B A, the resistor between dummies |

The network's centre reads 963.2 kHz extracted against 1012.3 kHz on its schematic because Magic counts the
metal4 over metal3 overlap across each MIM's area as well as the MIM itself, about 4.7 % (design notes). The
channel benches simulate each block's extraction with a transistor's parallel fingers merged into one
device by layout/merge.py, which signoff matches against the schematic.

![comparator layout](doc/tp_comparator_layout.png)
![op-amp layout](doc/tp_opamp_layout.png)
![network layout](doc/tp_bpf_network_layout.png)
![bias layout](doc/tp_bias_layout.png)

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

## Ripple at the tone's frequency

Ripple at 1 MHz on the mid-rail or a supply adds to the tone and moves its edge. The rejection bench reads
each source's transfer to the comparator's decision stage, 4 mV below the rising trip with its output low,
over the transfer from the channel input, at codes 0, A/31 and B/31. The sign-off run above gave, as the
least over the three codes (comparator extracted, other blocks schematic):

| source | tt, dB | slow_cold, dB | fast_hot, dB | row |
|---|---|---|---|---|
| vcm, against vss | 29.06 | 30.77 | 26.83 | at least 20 |
| VDD, quiet mid-rail | 44.73 | 43.31 | 47.36 | at least 40 |
| VTRIM, quiet mid-rail | 50.57 | 49.82 | 45.79 | at least 40 |

Before the quiet mid-rail and the split op-amp (commit f64d996) the same deck read -8.3 to -8.8 dB from vcm
and 28.8 to 34.9 dB from VDD. `make rejection-breakdown` puts each group of blocks on supply nets of its own.
At code 0 the op-amps and the bias together give 52.4 to 53.3 dB from VDD. At A/31 and B/31 the comparator
with its wells (40.4 to 42.6 dB) and the DAC's string, whose boosted tap follows VDD (42.3 to 47.9 dB), are
the largest paths, and they partly cancel.

`make ripple` runs phase_unequal's search and steps with ripple on the pair deck's mid-rail source (1 mVpk)
or core supply source (30 mVpk) at 1 MHz, at ripple phases of 0 and 90 deg against the tones, since a ripple
in step with a tone moves its amplitude and not its phase. It runs tt and slow_cold with two samples and
both swaps, and the search runs quiet, as at the tester. `make ripple-lead` begins each step after a 50 us
lead-in, five time constants of the filtered mid-rail, so that the slow nodes reach their periodic state
before the window. Worst error over the samples, swaps and steps (deg, comparator extracted, other blocks
schematic):

| ripple | tt | slow_cold |
|---|---|---|
| none | 0.372 | 0.828 |
| 1 mVpk on vcm, phase 0 deg | 0.385 | 0.839 |
| 1 mVpk on vcm, phase 90 deg | 0.432 | 0.888 |
| 30 mVpk on VDD, phase 0 deg | 0.482 | 0.906 |
| 30 mVpk on VDD, phase 90 deg | 0.418 | 0.840 |

Before the fix the same runs read 4.44 deg with 1 mVpk on vcm at tt and 2.47 deg with 30 mVpk on VDD at
slow_cold. 1 mVpk on vcm now adds at most 0.06 deg to the worst error and 30 mVpk on VDD at most 0.11 deg.

The lead-in runs take swap 0 only, each step begun 50 us late (worst error over the samples and steps, deg):

| ripple | tt | slow_cold |
|---|---|---|
| none | 0.339 | 0.780 |
| 1 mVpk on vcm, phase 0 deg | 0.348 | 0.790 |
| 1 mVpk on vcm, phase 90 deg | 0.385 | 0.822 |
| 30 mVpk on VDD, phase 0 deg | 0.444 | 0.854 |
| 30 mVpk on VDD, phase 90 deg | 0.386 | 0.839 |

From the periodic state the ripple adds as much as from the DC point, at most 0.05 deg from vcm and 0.11 deg
from VDD, so no slow node builds an error over the lead-in.

## Trim exit, clock and power-up

`make exit` leaves trim mode with the tone off and on at the three corners. The series switch closed 4.81,
6.32 and 3.61 us after trim fell (tt, slow_cold, fast_hot), the ring at in with the tone off stayed within
0.037, 0.083 and 0.036 mV 1 to 11 us after it closed, and one channel's phase at 40 mVpk came within 0.05
deg of its settled value 18, 14.5 and 20 us after trim fell. main therefore reads its ten cycles 20 us after
the later exit, the wait that the datasheet asks for, and the sign-off run's tones across that window were
39.4 to 40.3 mVpk and 150.0 to 150.7 mVpk. Before the late-closing switch the sensing tone grew from 31 to 43
mVpk across main's window at tt, and the datasheet asked for 80 us.

`make clock` runs main at tt with a 1 MHz trim clock, 0.540 deg, and with the 10 MHz clock stopped once
both searches have ended, 0.547 deg, against 0.547 deg in the sign-off run. Both channels found the same
codes (A/15 and B/10) in all three. `make powerup` ramps both supplies in 1 us and raises start three clocks
after they are in range. At the search's first read every probed node (each filter's output, the
comparator's reference, the wells, the bias and both filtered mid-rails) lay within 0.0051 mV of a run on
steady supplies, and main read 0.550 deg with the same codes.

## Model

turnphase/model.py predicts a pair's phase error from block figures of the same sample and corner. Each
channel's filter is H(s) = -G (s w0/Q) / (s^2 + s w0/Q + w0^2) exp(-s tau), fitted to that channel's .ac from
0.5 to 2 MHz, where tau is the op-amp's excess delay (2.3 to 3.6 ns). The filter output's tone G A sin(w t +
phase + arg H), on the op-amp's output offset, rises through the comparator's rising trip at the angle psi
where sin psi = (trip - offset + (vref - vcm)) / (|H| A). The edge follows by the delay t_d = t0 + k / S,
fitted on ramps at two slopes, with S = |H| A w cos psi the slope there. The pair's signed error is the
sensing edge's phase minus the reference edge's, minus the true phase difference. The input-referred noise
over its band gives each edge's jitter, 360 f e_n / S in degrees. The same figures and the search's
read-for-read rules give a die's code and residual for any offset and code curves.

The model bench (locked row model_agreement, at most 0.3 deg) compared the model with the transistors in the
CI run above (signed errors in deg, model / transistors):

| run | codes | held -45 | held +45 | known -45 | known +45 | agree_deg |
|---|---|---|---|---|---|---|
| tt 1 | A/3, A/5 | -0.626 / -0.732 | -0.627 / -0.593 | -1.472 / -1.591 | -1.478 / -1.458 | 0.119 |
| tt 2 | A/4, A/5 | -0.090 / -0.198 | -0.091 / -0.060 | -1.040 / -1.149 | -1.047 / -1.020 | 0.109 |
| slow_cold 1 | A/3, A/5 | -0.825 / -0.944 | -0.827 / -0.850 | -2.037 / -2.161 | -2.047 / -2.070 | 0.123 |
| slow_cold 2 | A/4, A/5 | -0.275 / -0.348 | -0.277 / -0.255 | -1.622 / -1.709 | -1.633 / -1.624 | 0.087 |
| fast_hot 1 | A/5, A/7 | -0.379 / -0.342 | -0.379 / -0.439 | -1.537 / -1.504 | -1.537 / -1.603 | 0.066 |
| fast_hot 2 | A/5, A/6 | -0.112 / -0.106 | -0.112 / -0.205 | -1.338 / -1.334 | -1.339 / -1.432 | 0.093 |

The known case holds both channels at code 0 with the thresholds 3 mV either side of vcm. In the run on
commit 949599c, before the quiet mid-rail and the follower, a model fed with that run's parameter files but
with the same fixed delay in both channels missed the transistors by up to 0.579 deg, and one whose filters
have unit gain and no phase by 0.85 to 2.21 deg on every run, so neither would have met the row. Most of
what remains is the transistors' error moving by 0.09 to 0.12 deg between the two steps, which the model
has no term for (doc/design_notes.rst).

![phase error against angle](doc/tp_phase_error.png)

## Logic through the flow

`make flow` takes rtl/trim_search.sv through the stock OpenROAD flow on sky130hd (flow/run.sh, work folder
build/flow). The flow repairs and times the logic at the ss, -40 C, 1.60 V and ff, 100 C, 1.95 V Liberty
views, with a 100 ns clock and a 5% derate early and late. The tester's pins get 5 to 20 ns input delays
and 20 ns output delays, counted from the clock's mean arrival, and timing is repaired once the clock tree
is built. The flow bench prints the final report's worst slacks over both corners and the detailed route's
DRC and antenna count. The sign-off run above gave these figures on the routed layout.

| figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast | 57.59 ns | at least 0 |
| worst hold slack, slow and fast | 0.172 ns | at least 0 |
| routing, DRC and antenna violations | 0 | at most 0 |
| cells (taps included, fill aside) | 511, 39 of them flip-flops | |
| cell area, core area, utilisation | 3676.0 um2, 7847.5 um2, 46.8 % | |

The worst setup paths run from rst_n and the fuse pins straight through to the code outputs. The worst hold
path is the comparator's synchroniser at the fast corner, and the flow added no hold buffers. cmp reaches
that synchroniser asynchronously, and the flow times it as a tester input.

## Characterisation curves

`make curves` measures one channel at tt, slow_cold and fast_hot with 20 samples each (benches/curves.toml,
the comparator, the op-amp, the network and the bias extracted): the offset at code 0, the trip shift against code on each
well at the test condition and at the corner, the comparator's delay against input slope at code 0 and the
filter's response. Trips are ramped at eight codes a well and at code 0, and the rest are interpolated
against the well's voltage from operating points. The figures below are from the run on commit 480d956 (offsets, shifts and steps referred to the input, delays at code 0 at the
corner).

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset sigma at test and at the corner, mV | 0.641, 0.641 | 0.981, 0.980 | 0.929, 0.825 |
| offset range at test, mV | -1.06 to 1.50 | -1.77 to 2.07 | -1.15 to 2.62 |
| shift at A/31 and B/31 at the corner, least magnitude, mV | 9.05, 8.95 | 13.69, 13.75 | 10.49, 10.35 |
| fine step, codes 1 to 26, at test, largest over the dies, mV | 0.359 | 0.584 | 0.481 |
| fine step at the corner, largest over the dies, mV | 0.359 | 0.562 | 0.448 |
| delay at 0.3, 0.6, 1.2, 2.5 and 5 V/us, mean, ns | 15.6, 14.8, 13.9, 12.6, 11.1 | 21.2, 20.0, 18.6, 16.6, 14.6 | 10.8, 10.6, 10.2, 9.4, 8.4 |
| filter centre and gain there, gain at 1 MHz | 957 kHz, 3.19, 3.14 | 771 kHz, 3.20, 2.13 | 1217 kHz, 3.14, 2.38 |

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

![trip shift against code](doc/tp_trim_shift.png)

## Long records

`make records` uses the model only. The noise record runs 100,000 cycles a level at 20, 40, 100 and 150
mVpk on both inputs, for each model bench run, with each edge jittered by the noise that run measured
(fixed seed). The yield record draws 10,000 dies a corner: offsets at the test condition and at the corner
from the joint spread of the curves run's samples, each die on one sample's code curves, and the code that
trim_search would pick. The figures below come from the model runs of the CI run on commit 480d956 (the Results above) and the
curves run above.

| corner | rms per cycle at 20, 40, 100, 150 mVpk, deg | 1,000-cycle reading at 20 mVpk, deg | trim yield | residual at test, worst, mV | held, worst, mV |
|---|---|---|---|---|---|
| tt | 0.213, 0.107, 0.043, 0.028 | 0.0069 | 100 % | 0.242 | 0.242 |
| slow_cold | 0.279, 0.139, 0.056, 0.037 | 0.0090 | 100 % | 0.379 | 0.685 |
| fast_hot | 0.320, 0.160, 0.064, 0.043 | 0.0103 | 100 % | 0.332 | 0.634 |

The noise leaves each pair's mean error where the model puts it without noise. The reading's averaging
length of 1,000 cycles is a choice of the record, since the timer's own is set elsewhere.

![trim yield](doc/tp_trim_yield.png)

## Phase spread of a pair

A pair's phase error is a phase difference between its two channels, the same at every step. Its spread is
the standard deviation over samples of the signed error (measured minus true, averaged over the five steps),
from `make spread`, ten samples of phase_equal at tt and slow_cold. The breakdown bench split the first
landing's error mostly into the filters' phase at 1 MHz, which followed the channels' bias currents through
the op-amp's GBW. The bias and op-amp were then changed as in the block table.

| run | tt samples 1 to 10, deg | tt spread | tt worst | slow_cold samples 1 to 10, deg | slow_cold spread | slow_cold worst |
|---|---|---|---|---|---|---|
| before, schematic comparator, first landing's bias | -0.680 +0.880 +0.870 -0.400 -0.148 +0.919 -0.814 +0.755 +0.424 -0.437 | 0.702 | 0.931 | -0.725 +1.005 +0.584 -0.625 -0.329 +0.811 -0.750 +0.889 +0.383 -0.541 | 0.728 | 1.017 |
| after, schematic comparator, new bias and op-amp, first landing's trim | +0.352 +0.041 -0.188 +0.108 +0.194 +0.139 -0.166 -0.132 +0.174 -0.175 | 0.190 | 0.366 | +0.494 -0.068 -0.003 +0.440 +0.077 +0.227 +0.030 -0.185 +0.448 -0.174 | 0.258 | 0.510 |
| after, extracted comparator, graded trim and R2 switch (commit f64d996) | +0.252 -0.087 +0.018 -0.065 -0.190 +0.107 -0.248 +0.189 +0.342 +0.253 | 0.202 | 0.368 | +0.434 -0.022 +0.191 -0.051 -0.256 +0.237 -0.408 +0.304 +0.622 +0.419 | 0.326 | 0.643 |
| quiet mid-rail, follower and the taps graded for the range (commit 0af596b) | -0.172 -0.006 -0.252 +0.071 +0.151 -0.111 +0.288 -0.004 -0.021 -0.189 | 0.166 | 0.326 | -0.471 +0.121 -0.128 +0.260 +0.183 +0.011 +0.347 +0.033 -0.244 -0.023 | 0.244 | 0.515 |
| the op-amp, the network and the bias drawn and extracted (commit 480d956, this release) | -0.668 -0.129 -0.051 -0.122 -0.020 +0.348 -0.082 +0.167 +0.023 +0.226 | 0.275 | 0.715 | -0.900 -0.305 -0.493 -0.228 +0.242 +0.297 -0.182 +0.235 -0.016 +0.062 | 0.376 | 0.942 |

The first drawing of the comparator, before its preamp capacitor was split into mirrored halves, gave
0.172 deg at tt and 0.285 deg at slow_cold in the same run. The row of f64d996 sat at the aim of 0.33 deg at slow_cold, and commit
0af596b, at 0.166 deg at tt and 0.244 deg at slow_cold, sat inside it. On the drawn blocks the spread rose
to 0.275 deg at tt and 0.376 deg at slow_cold, past the aim, with one die at each corner (sample 1) near
0.7 and 0.9 deg. Both channels of a pair carry the same layout, so the drawn parasitics cancel in the
pair and only mismatch remains; ten dies a corner give the sigma within about a quarter, and the rise has
not been traced to a block. It stands in signoff/pending.

Sample numbers name seeds, and each change of the device list draws different dies from the same seed,
so a sample of one row is not the same die as in another.

`make breakdown` on the same seeds gave these shares at 100 mVpk (schematic, deg). The sum is that of the
shares, and the signed error is the phase bench's at 0 deg.

| sample | bias current difference | filters at 1 MHz | op-amp offset | residual trip | comparator delay | sum | signed error |
|---|---|---|---|---|---|---|---|
| tt 1, before | -11.6 % | -0.497 | -0.225 | +0.193 | -0.092 | -0.620 | -0.675 |
| tt 2, before | +16.0 % | +0.734 | +0.038 | -0.102 | +0.164 | +0.833 | +0.883 |
| slow_cold 2, before | +16.9 % | +0.658 | +0.047 | -0.029 | +0.297 | +0.973 | +1.003 |
| tt 1, after | +0.12 % | +0.153 | +0.027 | -0.057 | +0.230 | +0.353 | +0.355 |
| tt 2, after | +1.51 % | +0.001 | +0.097 | +0.020 | -0.076 | +0.041 | +0.043 |
| slow_cold 1, after | +0.08 % | +0.101 | +0.036 | -0.010 | +0.363 | +0.490 | +0.489 |
| slow_cold 4, after | +2.10 % | +0.004 | -0.116 | +0.310 | +0.239 | +0.437 | +0.438 |

After the change the comparators' own delay difference (0.6 to 1.0 ns of 10 to 14 ns, with their bias
currents within 0.5 %) is the largest share.

## Corner crossings

`make crossings` runs the channel benches once, without mismatch, at the crossings that the three locked
corners leave out, then both phase benches with their two samples at fast_hot on the lowest core supply, and
the comparator's noise bench at the two supply crossings. The run on commit 480d956 (the comparator, the
op-amp, the network and the bias extracted, the trim path and the input switch schematic) held every row:

| crossing | main, deg (1 kOhm mid-rail) | stress peak, V | boosted loads, V | jitter, deg | stability, follower, deg | startup, us | trim range, mV | residual at test, held, mV |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.75 V | 0.277 (0.277) | 1.775 | 1.404 | 0.228 | 57.5, 51.6 | 0.46 | 11.53 | 0.132, 0.121 |
| ss, -20 C, 1.85 V | 1.063 (1.063) | 1.888 | 1.721 | 0.195 | 61.3, 58.0 | 0.16 | 13.55 | 0.132, 0.216 |
| ss, -20 C, 1.75 V, res and cap low | 0.797 (0.797) | 1.775 | 1.746 | 0.222 | 54.0, 48.1 | 0.51 | 15.69 | 0.163, 0.366 |
| ff, 85 C, 1.85 V, res and cap high | 0.030 (0.028) | 1.881 | 1.403 | 0.257 | 65.0, 61.1 | 0.17 | 13.54 | 0.027, 0.366 |

The first run of the drawn blocks read 44.4 deg on the follower at ss with low resistors and capacitors,
which the larger damping load fixed (design notes). Before the blocks were drawn, on the first drawing of
the comparator and before the test condition ran at 27 C, the same crossings read:

| crossing | main, deg (1 kOhm mid-rail) | stress peak, V | boosted loads, V | jitter, deg | stability, deg | startup, us | trim range, mV | residual at test, held, mV |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C, 1.75 V | 2.004 (2.520) | 1.754 | 1.404 | 0.270 | 58.9 | 0.37 | 12.95 | 0.064, 0.074 |
| ss, -20 C, 1.85 V | 1.347 (1.376) | 1.877 | 1.752 | 0.183 | 67.0 | 0.19 | 12.64 | 0.093, 0.092 |
| ss, -20 C, 1.75 V, res and cap low | 0.020 (0.402) | 1.781 | 1.742 | 0.259 | 58.2 | 0.42 | 17.91 | 0.099, 0.152 |
| ff, 85 C, 1.85 V, res and cap high | 2.896 (2.784) | 1.876 | 1.397 | 0.245 | 67.2 | 0.22 | 12.69 | 0.055, 0.138 |

At fast_hot and 1.75 V, phase_equal read 0.424 deg worst and phase_unequal 0.752 deg worst over both swaps
and both samples, and the comparator's own noise bench read 0.106 deg at fast_hot and 1.75 V and 0.083 deg
at slow_cold and 1.85 V.

## Run time

`.ci/run` on a clean clone of commit 480d956 with an empty HOME, alone on the machine's 8 threads, passed in
21.5 minutes and used 8,983 CPU-seconds (user and system, by /usr/bin/time) against the budget of 11,000.
That covers the tests, the five configurations with their DRC, LVS and extractions, and every planted
fault. A second clean-clone run on commit ab566ca, with `make curves` on three threads beside it, passed in
28 minutes and used 10,246 CPU-seconds. A third, on commit e418c7a with nothing else running, passed in 23.4
minutes and used 9,828 CPU-seconds. The table gives each channel bench's time in the first run, summed from each run's own time: the staged
benches print their wall time, which on a core of their own equals the CPU time to within 2 % (the model and
systematic-offset benches print both, and the CPU time is given), and the decks print ngspice's elapsed
time. The flow's CPU time was 264 to 278 s when measured alone on an earlier design.

| bench | runs | mean, s | most, s | CPU-seconds |
|---|---|---|---|---|
| phase_unequal | 12 | 168.2 | 180.2 | 2018 |
| trim | 60 | 33.5 | 47.5 | 2008 |
| main | 6 | 235.0 | 249.7 | 1410 |
| phase_equal | 6 | 166.5 | 191.3 | 999 |
| model | 6 | 162.5 | 186.0 | 975 |
| trim_offset | 3 | 214.6 | 224.1 | 644 |
| stress | 3 | 121.5 | 122.9 | 364 |
| flow | 1 | | | about 280 |
| power | 1 | 37.0 | 37.0 | 37 |
| rejection | 3 | 9.3 | 11.3 | 28 |
| jitter | 3 | 2.7 | 3.2 | 8 |
| startup | 3 | 1.7 | 1.8 | 5 |
| stability | 3 | 1.2 | 1.5 | 4 |
| logic | 1 | 0.0 | 0.0 | 0 |
| all | 111 | | | about 8,780 |

The planted faults of the channel took 31 s, and the four drawn blocks' configurations (DRC, LVS,
extraction, their rows and faults) about a minute each of wall time.

The drawn blocks' cost was timed on phase_unequal's two swaps and one trim run at tt without mismatch. With
only the comparator extracted (commit 0af596b) they took 216 CPU-seconds, and with all four drawn blocks
extracted and their fingers merged 241, 12 % more; the per-block shares were not timed apart. Without the
merge the op-amp extracted as 83 transistors against 11 and the bias as 51 against 15, and a phase run took
about 2.7 times as long as on the schematics, which would have put CI well past its budget (design notes,
Channel runs 2.7 times slower on the drawn blocks). The CI run on commit 0af596b, before the blocks were
drawn, passed in 62 minutes on a machine loaded about twice over by other simulations and used 12,979
CPU-seconds there; its benches' own times in the sign-off run, eight runs on eight threads, came to about
8,190.

The make targets outside CI cost more, as run on commit 0af596b: `make curves` 60 runs and 7,450 CPU-seconds. `make spread`
(20 phase_equal runs), `make ripple` (40 runs) and `make ripple-lead` (20 runs) took 9,970, 8,140 and 20,450
seconds of run time, summed over their runs, on a machine loaded about twice over, where a phase_equal run
took about 2.8 times as long as its 167 s of CPU time in the sign-off run.
