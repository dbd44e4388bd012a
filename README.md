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
                 VDD 1.75 to 1.85 V                                VTRIM 3.2 to 3.4 V
 in --[nfet series]--x--[ MFB band-pass, two-stage op-amp ]--f--[ comparator, drawn ]-- out --> timer, trim logic
                     |   R2 returns to vss through a switch     |  preamp, resistor loads
 vcm --[TG shunt]----+   that opens in trim mode                |  decision stage, L = 0.15 um PMOS
       (trim mode)          ^ vbn vbp                           |  loads, side A in well A, B in well B
                     [ beta multiplier, start-up, bias_ok ]     |  buffer to CMOS
 vref ----------------------------------------------------------(-)
                                                            wella  wellb (4 pF each)
 VTRIM --[Rs]--+ t31, 0.597 V above VDD                       ^      ^
               [ 31 graded res_high_po segments ] -----> [ g5v0d10v5 PMOS tree, well demux, VDD ties ]
 VDD ----------+ t0                                           ^ q, qb on VTRIM   n-well = max(VDD, VTRIM)
                          [ 6 level shifters, clamped to code 0 by hold until VDD and bias are up ]
                                                              ^ sel, b4..b0, trim
 clk rst_n start fuse_sel fuse_code[4:0] --> [ trim_search ] --> sdo done busy
                                  cmp <-- out
```

## Blocks

| block | file | design |
|---|---|---|
| tp_bias | circuits/tp_bias.spice | beta multiplier with k = 16 on 8/8 and 128/8 NMOS and 48/4 PMOS units, about 0.19 V on its res_high_po, vbn from a unit diode fed by a PMOS unit, start-up branch, bias_ok from a supply sense and the running bias |
| tp_opamp | circuits/tp_opamp.spice | two-stage Miller op-amp, NMOS pair 48/2, tail of about 75 uA from a local diode fed from vbp by two PMOS units, 200 uA output stage, 0.8 pF Miller capacitor, GBW 84 to 122 MHz over the corners |
| tp_bpf | circuits/tp_bpf.spice | multiple-feedback band-pass, C1 = C2 = 10 pF MIM, R1 10.41 kOhm, R2 6.23 kOhm to vss through a 32/0.15 return switch that opens in trim mode, R3 62.25 kOhm |
| tp_inputsw | circuits/tp_inputsw.spice | 14/0.15 nfet series switch, shunt to vcm in trim mode |
| tp_comparator | circuits/tp_comparator.spice, layout/tp_comparator.tcl | resistor-loaded NMOS preamp, decision stage with loads in wells A and B, output-steered hysteresis current, buffer; drawn in Magic |
| tp_trimdac | circuits/tp_trimdac.spice | series resistor and 31-segment res_high_po string hanging from VDD, top 0.398 of the way to VTRIM, graded so that codes 1 to 26 step the trip by 0.30 to 0.50 mV at the comparator and the last five codes take the rest of the range |
| tp_switchtree | circuits/tp_switchtree.spice | five-level g5v0d10v5 PMOS tree, well demux, VDD ties, n-well on the higher rail (written by circuits/switchtree.py) |
| tp_levelshift | circuits/tp_levelshift.spice | cross-coupled g5v0d10v5 shifter with a code-0 clamp on the trim rail |
| tp_channel | circuits/tp_channel.spice | the macro, with 2.9 pF MIM on each well beside the switch tree's own load |
| trim_search | rtl/trim_search.sv | the search, fuse pass-through, sdo frame |

Ports of tp_channel:

| port | direction | domain | meaning |
|---|---|---|---|
| vdd, vss | supply | | core supply 1.75 to 1.85 V |
| vtrim | supply | | trim rail 3.2 to 3.4 V |
| vcm | input | analog | mid-rail reference, shared by both channels |
| vref | input | analog | comparator threshold, tied to vcm in the application |
| in | input | analog | sensor output, 0 V DC |
| out | output | VDD | squared tone, phase on the rising edge |
| trim | input | VDD | high in trim mode: input opened and shorted to vcm |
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
codes (26 and below) wait 5 clocks and the others 4. A high counts only if a second read 6 clocks later
agrees, so that a ring that has gone again does not stop the search. Each step goes through a bridge code
that only adds or only clears bits, because the level shifters rise more slowly than they fall and a direct
step can pass through a code that latches the comparator high.

The search shifts sel, the code (MSB first) and sat out on sdo, one bit a clock while done is high, then
leaves trim mode and passes the fuse pins to the DAC. In trim mode the input is opened and shorted to vcm,
and R2's return to vss is opened, so that the shorted input draws no current from the shared mid-rail once
the filter's input node has charged. Two channels can therefore trim together on one mid-rail source.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It has two configurations.
`signoff run signoff/turnphase.toml` runs every channel bench at the typical, slow_cold and fast_hot
corners, with fixed-seed mismatch where a row asks for samples, and judges each figure against the locked
rows. Every channel bench simulates the comparator's extracted layout and the schematics of the other blocks.
`signoff run signoff/tp_comparator.toml` checks the drawn comparator alone: DRC, LVS, extraction and its own
noise row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending, which lists the rows not met yet and the parts not built yet.

## Commands

On a fresh machine with the kit, ngspice, Icarus and Magic installed:

| command | what it does |
|---|---|
| `make main` | installs the Python packages, builds the logic and the layout and runs the main bench at tt |
| `make test` | installs the Python packages, builds the logic and the layout and runs the extraction tests |
| `make logic` | the trim search's self-checking bench in Icarus |
| `make layout` | draws the comparator in Magic into build/layout |
| `make plots` | the layout picture in doc/, with KLayout's Python module |
| `make breakdown CORNER=tt SAMPLE=2` | splits each pair's phase error into its shares, for samples 1 to SAMPLE |
| `make spread` | ten-sample phase_equal runs at tt and slow_cold and the spread of the pair error |
| `make crossings` | the channel benches at the corner crossings that the locked corners leave out |
| `bash .ci/run` | CI: tests, then the whole sign-off of both configurations and the pending list |

## Benches

| bench | kind | what it measures |
|---|---|---|
| main | staged command | both channels trim themselves with the tone on and the thresholds 9 mV either side of vcm, then read +45 deg at 40 and 150 mVpk; the shared mid-rail source is 100 Ohm, and 1 kOhm for the row main_shared_mid_rail |
| phase_equal, phase_unequal | staged command | both channels trimmed at the test condition, then every 45 deg step from -90 to 90 deg at the corner |
| trim | staged command | search at the test condition, then trips at code 0, A/31, B/31 and the held code at the test condition and at the corner; also wrong-well picks |
| stress | command | every pfet_01v8 found in the netlist, on six power-up sequences with code 31 on each well and during a search; also the boosted loads' own peak, picked by their body nets |
| jitter | deck | .noise at the preamp outputs, referred to the comparator input and integrated to pi/2 times the preamp's bandwidth |
| power | deck | both rails, 100 mVpk, normal mode, transient average per channel |
| stability | deck | Tian's probe at the op-amp output inside the filter |
| startup | deck | bias current within 10% on 1 us and 100 us VDD ramps |
| logic | command | the trim search's Icarus bench, failures |
| noise (tp_comparator) | deck | the drawn comparator alone on its extracted netlist, biased by tp_bias, .noise at the preamp outputs as degrees at 20 mVpk through a gain of 2 |
| breakdown | staged command | filter phase at 1 MHz, op-amp offset, comparator delay and residual trip of each channel at 40, 100 and 150 mVpk, beside the pair's signed error (benches/spread.toml) |

Icarus runs one analysis in an ngspice process, and one design a process. The staged benches
(benches/stages.py) therefore run the search in one ngspice process and the later analyses in another, on
the same netlist and mismatch seed, so that both see the same sample.

@@RESULTS@@
