# TYRWIN datasheet

TYRWIN is a 4-bit, 50 MS/s window flash ADC hard macro on SKY130, built for the digital control loop of a buck
converter. It converts a 256 mV window centred on 0.9 V in 16 steps of 16 mV, gives each code one clock cycle
after its sample, and comes back from power-down with valid codes within 10 cycles, so the loop can switch it
off between pulses in light load.

## How it works

A CMOS transmission gate (nfet_01v8_lvt and pfet_01v8_lvt, the pfet's well on VIN) tracks VIN while CLK is low
and samples it on the rising edge onto a 6 x 6 um MIM capacitor. The held voltage VH drives the gates of eight
nfet_01v8_lvt pairs with 29 kOhm res_high_po loads. Pair j compares VH with tap T(2j-1) of a res_high_po ladder
between REFL and REFH. A resistor network averages neighbouring outputs, so the eight pairs give fifteen zero
crossings, and two termination resistors crossed between the end nodes hold crossings 1 and 15 in place. Two
diode-connected nfets across each pair's outputs clamp a fully steered pair, so its VH device stays saturated
and does not load VH. The pairs are drawn as a matched row of ten units (each input row D A B B A D, with dummy
units at both ends and shielded output lines), and every converter figure below is simulated with that
extracted layout, except the mismatch rows, which use the array's schematic.

A fixed delay after the edge, the strobe STB fires fifteen StrongARM latches. NAND SR latches hold their
decisions for the rest of the cycle, so they serve as the thermometer register. While STB is low a small pfet
shorts the two discharge nodes of each latch, so a decision carries nothing of the one before it. The encoder (74 cells of
sky130_fd_sc_hd, one input buffer on each thermometer bit, so each latch drives a single gate) removes single
bubbles by a majority of three, encodes the code and registers D[3:0] on the next rising edge. A constant-gm
mirror biases the tails. Its core device copies an input device at the pairs' current density, so the pair gain
is a ratio of resistors and holds over temperature and process, while the tail current follows (47, 32 and
65 uA at tt, ss and ff). The core and the VBN diode are four parallel copies, so VBN settles with about 1 ns
and an input step leaves no memory on the tails. PD switches off the bias, the tails and every clock, and the SR latches and the
encoder's registers are cleared while it is high.

![The drawn preamplifier array](array_layout.png)

The array occupies 28,012 um2 (193.4 x 144.84 um) and adds 1,194.2 fF of wiring (extracted with capacitance
only). Its output lines are shielded with VSS metal 2, and each output carries 27.3 to 27.4 fF with P and N
within 0.03 fF (doc/array_wiring.md). The array blocks chip fill on metal 4 and 5 only, so the macro that
places it must keep metal 1 to 3, diffusion and poly fill off its area.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | analog in | input; window 0.772 to 1.028 V |
| REFH, REFL | analog in | ladder ends, 1.028 V and 0.772 V |
| CLK | in | 50 MHz, 50 % duty; the rising edge samples |
| PD | in | power-down, active high, asynchronous |
| D3..D0 | out | binary code, registered on the rising CLK edge; 0 while PD is high |
| READY | out | high from the tenth rising CLK edge after PD falls; 0 while PD is high |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply VDD | 1.62 to 1.98 V; PD must be high while VDD ramps |
| Temperature | -40 C (slow corner) to 85 C (fast corner) |
| Reference drive | REFH and REFL from sources of 10 Ohm or less; the ladder draws about 64 uA |
| Input drive | 500 Ohm source or lower |
| Clock | 50 MHz, 50 % duty, edges of 100 ps |
| PD pulse | at least one clock period for a full restart; a shorter one still clears the outputs |
| Load | one standard-cell input on each output |

The three corners used throughout are tt (1.8 V, 27 C, nominal passives), ss (1.62 V, -40 C, high resistance
and capacitance) and ff (1.98 V, 85 C, low resistance and capacitance).

## Timing

| Event | tt | ss | ff |
|---|---|---|---|
| Sampling instant | CLK rising edge | | |
| Input setup, inside the window, before the sampling edge (after an input anywhere from 0 V to VDD) | 7 ns | 7 ns | 7 ns |
| PD release before a rising CLK edge, for READY on the tenth edge | 0.5 ns | 0.5 ns | 0.5 ns |
| Strobe STB after the CLK edge | 3.40 ns | 4.81 ns | 2.69 ns |
| Latch and SR decision after STB, 1 mV at the latch | 0.87 ns | 2.24 ns | 0.59 ns |
| D and READY | registered on the next rising edge | | |
| Latency | one cycle: the sample of edge n is on D after edge n+1 | | |

The strobe delays are from the clkgen block bench (signoff sim of 2026-12-24 on commit 58ad2c5, schematic), and
the decision times from the latch block bench (schematic). Two gate netlists of the encoder are in use. The slack
figures are for the flow's own routed netlist (86 instances, with its clock tree and port buffers), which has
8.12 ns of setup slack and 0.18 ns of hold slack with these inputs at the slow and fast libraries and a 5 % derate
(`make flow` of 2026-12-24 on commit c16b026). The hold slack is a flip-flop to flip-flop path in the READY
synchroniser. Every converter bench simulates the Yosys netlist instead (74 cells, no clock tree), so the
converter figures carry no wire delay of the encoder.

VIN may change at any time in the track phase, but a step must end at least 7 ns before the sampling edge.
The recovery bench (`make recovery`, signoff sim of 2026-12-24 on the extracted array, other blocks schematic,
encoder in Icarus) sets a level 8 mV inside the window 7 ns and 5 ns before its sampling edge after a whole
sample at 0.2 V, 0 V or VDD. At 7 ns all five cases read right at tt, ss and ff; at 5 ns one case reads a code
low at ss (0 V to 1.004 V, VH 8.3 mV short at the strobe). The sampler bench's acquisition time, the time until
VH stays within 4 mV of its settled value after a step from 0 V or VDD to 0.900 V, is 4.03, 4.49 and 4.59 ns at
tt, ss and ff with the array as its only load, so the latches' load and the array's recovery take the rest of the
7 ns. A step during hold reaches VH through the pfet's well and the
switch overlap capacitance: 8.0 % of the step appears on VH (sampler bench, feedthrough_pct, 7.9 to 8.1 % over
the corners). A decision moves by about 0.08 times the input slope times the time from the sampling edge to the
decision. To keep that under a quarter LSB (4 mV) at ss, where the decision comes 7.0 ns after the edge (4.74 ns
of strobe delay and 2.24 ns in the latch at -40 C), the input must change by less than 7 mV/ns in hold, which a buck
converter's output meets by a wide margin. The sine_margin row counts this effect with the pedestal and the
track lag.

## Power-down and wake-up

While PD is high, D and READY are 0, the thermometer is cleared and the clock generator stops every internal
clock. The ladder is not switched by PD: it draws the same current from REFH to REFL while PD is high (about
64 uA, under Operating conditions), two orders of magnitude above the power-down current from VDD. When PD
falls, the bias settles within about 50 ns, the first valid code is on D a few cycles later, and READY rises on
the tenth rising CLK edge. A PD pulse of one period in the middle of conversion restarts the count in the same
way.

PD's release must come at least 0.5 ns before a rising CLK edge for READY to rise on the tenth edge after it.
A release 0.2 ns before the edge gives READY on the eleventh edge at tt, ss and ff, because the clock gate
does not pass that edge's pulse, so the count starts one cycle later. Releases 0.2, 1 and 5 ns after an edge
give READY on the tenth edge after the release, and every code from the fifth edge on was right in every case.
These are from the pd-setup bench (benches/pd_setup.sp, `make pd-setup`, signoff sim of 2026-12-24 on commit
450dccd, extracted array, encoder as transistors, 0.908 V), which releases PD 10, 5, 3, 2, 1, 0.5 and 0.2 ns
before an edge and 0.2, 1 and 5 ns after one.

![Wake-up at tt](wakeup_tt.png)

The figures are from the clean-clone `.ci/run` of commit 3d39322 (`signoff run signoff/tyrwin.toml`), with the
array extracted, every other block its schematic and the encoder as transistors.

| Figure | tt | ss | ff |
|---|---|---|---|
| Cycles from PD release, 4.9 ns before a rising CLK edge, to the first of 20 settled codes of 0.908 V (limit 10, stretch 5); a release later in the cycle can add one cycle, see the pd-setup paragraph above | 4 | 5 | 3 |
| Edge from which READY is high | 10 | 10 | 10 |
| Cycles after a one-period PD pulse in conversion | 2 | 4 | 3 |
| Edge after that pulse from which READY is high | 10 | 10 | 10 |
| Bias within 2 % of its final current after PD falls (limit 100 ns) | 53.8 ns | 69.6 ns | 42.5 ns |

The picture is the wake-up bench at tt of that run (`make datasheet-plots`, scripts/plot_wakeup.tcl).

## Electrical characteristics

Every figure is from the clean-clone `.ci/run` of commit 3d39322 (`signoff run signoff/tyrwin.toml`), unless the row or a note names another run. "ext" means the drawn array extracted with capacitance only and every other block its
schematic with estimated wire loads; "sch" means the schematic throughout. The func, wakeup, power and powerdown
benches simulate the encoder as transistors, and the sine and ramp benches take the same gates in Icarus. A
figure in bold misses its limit and is listed under open items.

| Parameter | Condition | tt | ss | ff | Limit | Netlist |
|---|---|---|---|---|---|---|
| Resolution | | 4 bits | | | | |
| Window | REFL to REFH | 0.772 to 1.028 V | | | | |
| Mid-code levels converted right | 16 levels, two conversions each | 16 | 16 | 16 | 16 | ext |
| DNL, worst | 2 mV ramp, step quantisation included | 0.125 LSB | 0.125 LSB | 0.125 LSB | 0.5 LSB | ext |
| INL, worst | 2 mV ramp, each transition against 0.772 V + k x 16 mV, so offset and gain error are included (clean-clone `.ci/run` of commit ccb4076) | 0.063 LSB | 0.312 LSB | 0.188 LSB | | ext |
| Largest code error | 6.5 MHz full-window sine, 100 conversions | 1 LSB | 1 LSB | 1 LSB | 1 LSB | ext |
| VH at the strobe less VIN at its edge | the same sine | 2.93 mV | 4.64 mV | 3.92 mV | 10 mV | ext |
| Largest crossing error | DC sweep of ladder and array, no mismatch | 0.80 mV | 1.53 mV | 1.18 mV | 2 mV | ext |
| Tail current and output common mode | mean of the eight tails, crossing 8 | 47.0 uA, 1.125 V | 32.4 uA, 1.113 V | 65.3 uA, 1.139 V | | ext |
| Smallest array gain | at the fifteen crossings | 9.08 | 8.28 | 9.54 | 4 | ext |
| Crossing offset sigma | 30 fixed-seed samples, each crossing | 1.05 to 1.81 mV | | | 4 mV (stretch 2.5) | sch |
| Chain DNL, mean + 3 sigma | array and latch mismatch, 30 samples | 0.425 LSB, worst of tt and ff | | | 0.5 LSB | sch |
| Transition noise, estimate | crossing 8, input-referred, rms | 0.201 mV (0.013 LSB) | 0.171 mV (0.011 LSB) | 0.231 mV (0.014 LSB) | | ext |
| Transition against DC crossing, in held VH | kick and settling after half-window steps, both sides | 0.485 mV | 0.266 mV | 0.699 mV | 1 mV | ext |
| Memory of transitions 1, 8 and 15 | half the difference of the two sides | 0.04 mV at most | 0.04 mV at most | 0.08 mV at most | | ext |
| Transition 8 after a sample at 0 V / at VDD | input set 5 ns before the edge, in held VH | +0.36 / -1.11 mV | +0.12 / -1.38 mV | -0.30 / -1.13 mV | | ext |
| VH's fall in the 0.3 ns after the strobe | largest, mean | 6.2, 4.9 mV | 5.1, 3.7 mV | 7.0, 5.7 mV | | ext |
| Pedestal at 0.772 V | at the corner's own supply | -0.88 mV | +0.67 mV | -2.25 mV | 2.5 mV | ext |
| Pedestal at 1.028 V | at the corner's own supply | -0.34 mV | **-4.38 mV** | +2.05 mV | 2.5 mV | ext |
| Track time constant | 500 Ohm source | 0.671 ns | 0.767 ns | 0.669 ns | 0.8 ns | ext |
| Acquisition time | step from 0 V or VDD to 0.900 V, VH within 4 mV | 4.03 ns | 4.49 ns | 4.59 ns | | ext |
| Hold feedthrough | VIN step in hold | 8.9 % | 9.1 % | 8.6 % | | ext |
| Strobe delay | after CLK rise | 3.40 ns | 4.81 ns | 2.69 ns | 2 to 5.5 ns | sch |
| Latch decision | 1 mV, after STB, at -40, 27 and 85 C | 0.90 to 0.91 ns | 1.70 to 2.25 ns | 0.55 to 0.62 ns | 3 ns | sch |
| Latch energy | one conversion, encoder buffer on Q, at -40, 27 and 85 C | 61.6 to 68.7 fJ | 46.5 to 51.3 fJ | 81.2 to 91.3 fJ | 100 fJ | sch |
| Latch offset sigma | 30 samples, common mode VDD - 0.75 V | 12.4 to 14.2 mV, 14.2 at ff | | | 15 mV | sch |
| Power | VDD, REFH and REFL at 50 MS/s | 1.011 mW | | | 2.0 mW | ext |
| Power-down current | from VDD, PD high, CLK running, 85 C | | | 0.683 uA | 5 uA | ext |
| Clock generator current in power-down | the same | | | 0.371 uA | 1 uA budget | sch |
| Bias loop gain peak | with the eight tails | -8.20 dB | -7.72 dB | -8.44 dB | -2 dB | sch |
| Start-up release margin, I(MPW) / I(MNX) | at -40, 27 and 85 C | 0.115 to 0.082 | 0.079 to 0.058 | 0.150 to 0.102 | 0.5 | sch |

The clock generator's five pull-ups that are off in power-down are high-threshold devices since commit 58ad2c5.
Before that the CI run of 40e7fca read 1.77 uA for the clock generator and 2.07 uA for the converter in
power-down. The same change moved the pedestal at 1.028 V at ss from -2.82 to -4.38 mV, the latch offset sigma
at ff from 12.9 to 14.2 mV and the sine's VH error at ss from 3.19 to 4.64 mV, which the review's clkgen bench
had not shown; the cause is not yet separated.

The transition noise is an estimate from ngspice's .noise analysis (noise bench, `make noise`, signoff sim of
2026-12-24 on commit 450dccd), since a clocked converter has no small-signal noise of its own there. It adds
three terms in power: the hold capacitor's kT/C (0.101 / 0.087 / 0.117 mV at tt / ss / ff, from VH's noise in
track with 405 / 430 / 362 fF on VH), the array's own output noise at the crossing divided by its gain (0.141 /
0.127 / 0.156 mV) and the latch's input pair integrated over its integration time of 327 / 712 / 221 ps and
divided by the array gain (0.102 / 0.076 / 0.124 mV). Crossing 1 reads within 0.006 mV of crossing 8. The
latch term leaves out the regeneration, the cross-coupled devices and flicker noise below 1 kHz. The noise is
a tenth of the mismatch figures above, so a die's transitions are set by its mismatch.

The power at tt splits into 0.994 mW from VDD, 0.066 mW from REFH and -0.049 mW from REFL. The pedestal rows
are also run at 1.62, 1.8 and 1.98 V at every corner, where they reach -4.31 mV (ss, 1.98 V) and +7.10 mV (ff,
1.62 V); see open items. Over 200 samples at tt (`make chain-200`, outside CI, on the circuit of commit bb3bb47, before the latch's equalizer) the chain DNL reads 0.446 LSB at
the mean plus three sigma, and blocks of 30 samples give 0.405 to 0.493 LSB.

## Transfer curve

![Transfer curve, DNL and INL from the ramp at tt](ramp_tt.png)

The ramp bench steps VIN by 2 mV from 0.760 V, one conversion a step, and places each transition midway
between the two steps either side of it. Every DNL figure is a whole number of 2 mV steps (0.125 LSB), and the
worst DNL is one step at every corner. On that grid an INL figure is an odd number of millivolts. The
plot is the ramp at tt of the CI run of commit 3d39322 (scripts/plot_ramp.tcl).

## Sine

![100 codes of the 6.5 MHz sine at tt](sine_tt.png)

The sine bench converts 100 samples of a 6.5 MHz sine across the full window (13 cycles in 100 samples, so
every sample falls at a new phase). No code is more than 1 LSB from the ideal code of the input at its sampling
edge at any corner, and the held voltage at the strobe stays within 2.44 mV (tt), 3.19 mV (ss) and 3.60 mV
(ff) of VIN at the edge (CI run of commit 40e7fca; 2.93 / 4.64 / 3.92 mV in the CI run of 3d39322). The plot is the run at tt of 3d39322 (scripts/plot_codes.tcl).

## Inputs outside the window

Each input outside the window gives code 0 or 15. After inputs from -0.4 V to VDD + 0.4 V, the next conversion
inside the window was right in every case run at tt, ss and ff with 12 ns of setup, and with 7 ns of setup
after inputs from 0 V to VDD. At fast transistors, 1.62 V and 85 C it is not: a level one code below the window
top can read one code high after an input of 1.5 V or more.

| Run | Conditions | tt | ss | ff | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| Recovery bench, 7 ns of setup | 0.2 V, 0 V or VDD, then a level 8 mV inside the window | 5 of 5 | 5 of 5 | 5 of 5 | 4 of 5 |
| Recovery bench, 5 ns of setup | the same | 5 of 5 | 4 of 5 | 5 of 5 | 3 of 5 |
| Overrange bench, 12 ns of setup | ten inputs from -0.4 V to VDD + 0.4 V, each followed by 0.796, 0.908 and 1.004 V | 30 of 30 | 30 of 30 | 30 of 30 | 26 of 30 |

The recovery bench (benches/recovery.sp, `make recovery`) ran on 2026-12-24 on the tree of commit 40e7fca with
the bench added. The overrange bench (benches/overrange.sp, `make overrange`) ran on 2026-12-24 on commit
450dccd. Both take the extracted array, every other block's schematic and the encoder in Icarus.

The four wrong cases of the overrange bench read 1.004 V as code 15 after inputs of 1.5, 1.62, 1.82 and 2.02 V,
with VH 9.6 to 11.7 mV high at the strobe against 5.4 to 5.8 mV after a low input. The extra 3.8 to 6.3 mV
grows with the input and comes from the array. After a high input the pairs' input devices are deep in triode,
and when VH falls back the common source of pair 1 undershoots and is still recovering at the sampling edge,
drawing charge from VH through the gates. A scratch copy whose array took its input from an ideal copy of VH
lost the difference, while tying the sampler's pfet wells to VDD or holding VBN ideal did not. The wrong cases of
the recovery bench at that corner come from the sampler's pedestal at the window top instead. In every wrong
case the code is the right code of the held value. The junction current that an input beyond the supplies
draws through the switch was not measured.

## Bias over supply and temperature

The tails follow the supply and the temperature while the pair gain holds, so the output common mode that the
latches see moves. The array deck at tt with only the supply or only the temperature changed gives
(2026-12-24, extracted array):

| Condition | Tail current | Output common mode at crossing 8 |
|---|---|---|
| 1.62 / 1.8 / 1.98 V, 27 C | 44.0 / 47.0 / 49.8 uA | 0.987 / 1.125 / 1.264 V |
| -40 / 27 / 85 C, 1.8 V | 40.4 / 47.0 / 52.9 uA | 1.236 / 1.125 / 1.015 V |
| ff, 1.62 V, 85 C (make crossings, schematic) | 50.1 uA | 0.863 V |

## Model

model/tyrwin_model.sv is a real-number SystemVerilog model of the whole converter for loop simulations. The
held voltage is VIN at the rising CLK edge plus the pedestal, interpolated over five input levels. Comparator k
reports held > transition_k 5 ns after the edge, and the thermometer drives the encoder RTL itself, so D and
READY have the real latency and bubble correction. During PD and for the wake-up time after it falls, every
sample gives an all-zero thermometer, never an unknown. The parameters come from a plain text file:

```
transition 1 0.787570
...
pedestal 0.772 -0.000471
...
wakeup_ns 39.065
```

The model bench (`signoff sim signoff/tyrwin.toml model --corner C`) writes this file at each corner from block
simulations at that corner. The transitions are the fifteen crossings of VH in a DC sweep of ladder and array,
the pedestal is VH at the strobe less VIN at five levels, and the wake-up time is the bias settling time. The
bench then compares the model with its own transistor ramp of 2 mV steps through the SR outputs.

In the clean-clone CI run of commit 40e7fca the model's fifteen transitions agree with its transistor ramp
within 0.125 LSB at tt, ss and ff (limit 0.3 LSB), one 2 mV step being the finest difference
that the ramp can show. The bench's wake-up times are 53.9, 69.6 and 42.5 ns at tt, ss and ff, and its
pedestals come from its own sampler deck at the corner's own supply.

A loop simulation instantiates the model with the parameter file of the corner it needs:

```
tyrwin_model #(.PARAMS("tyrwin_model.params")) adc (
    .VIN(vout_divided), .CLK(clk), .PD(pd),
    .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .READY(ready));
```

and compiles it with rtl/tyrwin_encoder.sv in Icarus (`iverilog -g2012`). Records too long for transistors
run on the model (`make model-records PARAMS=FILE`, about 8 s). With the tt parameters of the model bench:

| Record | Figures |
|---|---|
| Code density of 65,536 samples of a 0.9 V +-140 mV sine (1021 cycles) | DNL 0.065 LSB, INL 0.065 LSB |
| 20,000 conversions of 0.9 V with 48 mV peak-to-peak ripple at 1 MHz and a -40 mV load step | mean code 7.339, sigma 1.010 LSB, codes 3 to 9, 4.00 codes a ripple period, 1 LSB largest difference from the ideal code |

These are the model's figures, from `make model-records PARAMS=FILE` with the parameter file that
`signoff sim signoff/tyrwin.toml model --corner tt` wrote on the working tree of commit 5345d04 (`make
model-records-tt` does both). With the nominal file (ideal transitions, no pedestal) the density DNL and INL
read 0.0003 LSB, which is the record's own resolution, and the buck record gives the ideal code throughout.

## Open items

These rows of the sign-off are measured and not met. Each stands in signoff/pending with its attempts, and
none is eased.

| Row | Best figure | Limit | Cause |
|---|---|---|---|
| sampler_pedestal_high | +7.10 mV at ff and 1.62 V, -3.70 mV at ss and 1.98 V, -2.82 mV at ss and 1.62 V | +-2.5 mV | the switch charge scales with the supply; three dummy sizings leave at least 4.2 mV over the range |
| sampler_pedestal_low | -4.31 mV at ss and 1.98 V | +-2.5 mV | the same; within it at every corner's own supply |

At the crossing of fast transistors, 1.62 V and 85 C (outside CI), the track time constant reads 0.896 ns against
0.8 ns, and a level set 7 ns before its edge after a sample at VDD reads one code high (VH 9.1 mV high). The
array's fill block covers metal 4 and 5 only, and its antenna ratios and density are left to the macro. Each
stands in signoff/pending with its reason.

Everything else in the specification is built and met in the CI run: the main function at every corner, DNL,
sine, wake-up, power, power-down current, offset, bias start-up and stability, the model's agreement, the
logic bench and reset test, the encoder's routed timing with no violation, the chain DNL over mismatch, the latch
on its real load and strobe, the transitions after half-window steps within 1 mV of the DC crossings, the bias
start-up margin, and the four planted faults.
