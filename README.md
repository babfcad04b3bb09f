# TYRWIN

TYRWIN is a 4-bit, 50 MS/s window flash ADC hard macro on SKY130 for the digital control loop of a buck
converter. Its 256 mV window (16 mV LSB) is centred on 0.9 V between the reference pins REFL = 0.772 V and
REFH = 1.028 V, and it gives valid codes within 10 clock cycles of power-down release, so the loop can
duty-cycle the converter in light-load pulse skipping.

A CMOS transmission gate samples VIN onto one MIM hold capacitor, which drives the gates of eight resistively
loaded nfet_01v8_lvt pairs. Each pair compares the held input with one tap of a res_high_po ladder. A resistive
averaging network joins neighbouring pair outputs, so the eight pairs set all fifteen zero crossings, and two
termination resistors crossed between the end nodes (O01P to O15N, O01N to O15P) hold crossings 1 and 15 in
place. Fifteen StrongARM latches with NAND SR latches resolve the crossings, and a synthesised encoder removes
single bubbles by a majority of three and registers D[3:0]. A constant-gm mirror biases the tails, and its core
device is a copy of an input device at the pairs' current density, so the pair gain is a ratio of resistors and
holds from -40 to 85 C. The 29 kOhm loads drop 0.67 V at tt, which sets the latches' input common mode near
1.1 V and the smallest array gain near 9. Two diode-connected nfets across each pair's outputs clamp a fully
steered pair, so its VH device stays saturated and does not load VH. PD switches the bias, the tails and every
clock.

```
             CLK  PD
              |    |
        +-----v----v------+  PHI/PHIB, STB, CKE, PDB
        |  tyrwin_clkgen  |-----------------------------------------------+
        +-----------------+                                               |
 VIN ---> tyrwin_sampler --VH--+                                          |
                               v                                          v
 REFH --> tyrwin_ladder --T1..T8--> tyrwin_array --O01..O15--> 15 x tyrwin_latch --Q01..Q15--> tyrwin_encoder --> D[3:0], READY
 REFL -->                      ^   (8 pairs, averaging,
                 tyrwin_bias --+    end termination, dummies)
                    VBN
```

A sample taken on a rising CLK edge appears on D after the next rising edge. CLK low is track. The strobe STB
rises a fixed delay after CLK (3.4 ns at tt) and falls with CLK, and the SR latches hold each decision for the
whole cycle, so they are the encoder's thermometer register.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; PD must be high while VDD ramps |
| VIN | analog in | window 0.772 to 1.028 V, driven through 500 Ohm |
| REFH, REFL | analog in | ladder ends, 1.028 V and 0.772 V |
| CLK | in | 50 MHz, 50 % duty |
| PD | in | power-down, active high, asynchronous; pulses of at least one clock period |
| D3..D0 | out | binary code, registered on the rising CLK edge; 0 while PD is high |
| READY | out | high from the tenth rising CLK edge after PD falls; 0 while PD is high |

## Results

doc/datasheet.md describes the converter for its users and gives every figure. In short, from a clean-clone run
of `.ci/run` on commit 3d39322 (`make check` with an empty HOME, 82 minutes on 8 cores; helper simulations at
low priority shared the machine for its first half hour), where "ext" means the drawn array extracted and every other block its schematic:

| Row | Figure | Limit | Netlist | tt | ss | ff |
|---|---|---|---|---|---|---|
| function_tt, function | func.levels_correct | 16 of 16 | ext | 16 | 16 | 16 |
| wakeup | wakeup.cycles, PD released 4.9 ns before a rising CLK edge; a release later in the cycle can add one | <= 10 (stretch 5) | ext | 4 | 5 | 3 |
| wakeup_pulse, wakeup_pulse_ready (project) | wakeup.pulse_cycles, pulse_ready_edge | <= 10, edge 10 | ext | 2, 10 | 4, 10 | 3, 10 |
| power | power.power_mw | <= 2.0 mW | ext | 1.011 | | |
| powerdown | powerdown.idd_ua | <= 5 uA | ext | | | 0.683 |
| sine | sine.max_error_lsb | <= 1 LSB | ext | 1 | 1 | 1 |
| sine_margin (project) | sine.vh_error_mv | <= 10 mV | ext | 2.93 | 4.64 | 3.92 |
| dnl | ramp.dnl_max_lsb | <= 0.5 LSB | ext | 0.125 | 0.125 | 0.125 |
| offset_sigma_01 to _15 | offset.os01 to os15 | <= 4 mV (stretch 2.5) | sch | 1.05 to 1.81 | | |
| model_agreement | model.max_error_lsb | <= 0.3 LSB | ext | 0.125 | 0.125 | 0.125 |
| bias_startup | startup.settle_ns | <= 100 ns | sch | 53.8 | 69.6 | 42.5 |
| bias_startup_margin (project) | startup.margin at -40, 27, 85 C | <= 0.5 | sch | 0.115, 0.094, 0.082 | 0.079, 0.065, 0.058 | 0.150, 0.120, 0.102 |
| bias_startup_ramp, bias_ramp_current (project) | startup.settle_ramp_ns, ramp_ratio | <= 100 ns, 0.98 to 1.02 | sch | 0, 1.000 | 0, 1.000 | 0, 1.000 |
| bias_loop | bias_loop.peak_gain_db | <= -2 dB | sch | -8.20 | -7.72 | -8.44 |
| logic_bench, logic_reset | logic.failures, unknown_outputs | 0 | RTL in the model | 0, 0 | | |
| flow_setup, flow_hold, flow_violations | flow.* | >= 0 ns, >= 0 ns, 0 | routed encoder | 8.12, 0.18, 0 | | |
| array_crossing, array_gain (project) | array.err_max_mv, gain_min | <= 2 mV, >= 4 | ext | 0.80, 9.08 | 1.53, 8.28 | 1.18, 9.54 |
| sampler_tau (project) | sampler.tau_ns | <= 0.8 ns | ext | 0.671 | 0.767 | 0.669 |
| chain_dnl (project) | offset.chain_dnl_lsb | <= 0.5 LSB, mean + 3 sigma | sch | 0.425 (worst of tt and ff) | | |
| latch_decision, latch_energy (project) | at -40, 27 and 85 C | <= 3 ns, <= 100 fJ | sch | worst 2.25 ns (ss, -40 C), 91.3 fJ (ff, 85 C) | | |
| latch_offset_sigma (project) | latch_offset.offset_mv | <= 15 mV | sch | 12.37 to 14.18 (14.18 at ff) | | |
| kick_settling (project) | kick.error_max_mv | <= 1 mV | ext | 0.485 | 0.266 | 0.699 |
| sampler_pedestal_low (project) | at 1.62 / 1.8 / 1.98 V | +-2.5 mV | ext | worst **-5.06** (ss, 1.98 V) | | |
| sampler_pedestal_high (project) | at 1.62 / 1.8 / 1.98 V | +-2.5 mV | ext | worst **+7.07** (ff, 1.62 V), -4.50 (ss) | | |
| clock_gate_powerdown (project) | clkgen.idd_pd_ua | <= 1 uA | sch | | | 0.371 (1.77 before the high-threshold pull-ups) |

The tyrwin configuration ends SIGNOFF OPEN: 46 of its 48 spec items pass and the two in bold stand in
`signoff/pending` with their attempts. Its three planted faults (latch 7's inputs swapped, caught by
function_tt; the ladder's top half unit mislabelled, caught by array_crossing; a wrong index in the encoder's
majority of three, caught by logic_bench) are caught. `signoff run signoff/tyrwin_array.toml` ends SIGNOFF
PASS: DRC (KLayout's deck and Magic's full rules), LVS, extraction, the array's DNL row and the planted layout
fault (the termination drawn uncrossed, caught by LVS). The array (D A B B A D input rows, output lines shielded
with VSS metal 2 and balanced within 0.03 fF, folded termination, n-well ring, VDD at both edges, PDB below the
tails, metal 4 and 5 fill block) measures 193.4 x 144.84 um and adds 1,194 fF of wiring; doc/array_wiring.md
(`make array-wiring`) lists each output's capacitance and its P-N coupling from the extraction.

The kick bench prints how its error splits. The memory of transitions 1, 8 and 15 (half the difference of the
two step directions) is at most 0.08 mV at every corner, and the fixed part (their mean) is -0.45, -0.21 and
-0.66 mV at transition 1 and -0.24, -0.05 and -0.40 mV at transition 8. Before this change the memory was 0.5
to 1.0 mV: the latches' floating DP and DN kept about 25 to 30 mV of the last decision, which a pfet across
them in reset now clears, and VBN settled with 3 to 4 ns, which the four-fold bias core now brings to about
1 ns. VH falls 5.1 to 7.0 mV in the 0.3 ns after the strobe, but the latches decide before the array passes it
on (at most 0.15 mV of the fixed part at crossing 8).

The chain row was also run once over 200 samples at tt outside CI (`make chain-200`, on the circuit of commit bb3bb47, before the latch's equalizer): mean plus three sigma
0.446 LSB, and the figure of each of the six blocks of 30 samples lies between 0.405 and 0.493 LSB (median
0.433), so one 30-sample run scatters by about +-0.045 LSB.

The flow bench's violations figure adds the detailed router's DRC count, the antenna count and the slew,
capacitance and fanout violations at both libraries. Its slack figures are for the flow's own routed netlist
(86 instances with its clock tree and port buffers), while every converter bench simulates the Yosys netlist.

The real-number model (model/tyrwin_model.sv) takes its transitions from the array's DC sweep, its pedestal
from a sampler deck and its wake-up time from the start-up deck, all at the corner it runs at. The model
bench then runs its own transistor ramp through the fifteen SR outputs, with the encoder's input buffer on each
Q and four inverters on CKE in place of the encoder, and the model in Icarus on the same ramp. Both sets of transitions lie on
the same 2 mV grid, so the agreement is read in steps of 0.125 LSB. The logic bench runs the encoder RTL
inside the model with a nominal parameter file, and the flow bench takes the encoder through the stock
OpenROAD flow at the slow and fast libraries with a 5 % derate.

The block benches were also run at the crossings of the supply, temperature and passives ranges (`make
crossings`, outside CI, schematic); doc/crossings.md has every figure.

![The drawn preamplifier array](doc/array_layout.png)

The picture is made from the GDS by `scripts/layout_png.py` (`make layout-png`). The datasheet's plots come
from the CI run's benches by `make datasheet-plots`.

## Commands

    make check             # the Tcl tests, then signoff run on every configuration in signoff/
    make sim               # the 6.5 MHz sine at tt: prints the 100 codes and writes build/sine_tt.png
    make flow              # the encoder through the stock OpenROAD flow, into build/flow
    make model-records     # the model's long records (PARAMS=FILE, else nominal parameters)
    make model-records-tt  # the same with the parameters that the model bench takes at tt
    make overrange         # inputs outside the window, then both window ends and the middle, at tt, ss, ff and ff at 1.62 V
    make noise             # input-referred noise estimate from .noise (hold capacitor, array, latch) at tt, ss and ff
    make pd-setup          # READY's edge and the codes after PD releases at several phases of CLK, at tt, ss and ff
    make recovery          # a level set 7 and 5 ns before its edge after 0 V or VDD, at tt, ss, ff and ff at 1.62 V
    make array-wiring      # each array output's capacitance and P-N coupling from the extraction, into doc/array_wiring.md
    make crossings         # block benches at the crossings of the ranges
    make chain-table       # the chain mismatch crossing by crossing, from the offset samples of the last make check
    make chain-200         # the chain mismatch over 200 samples at tt, with the spread of 30-sample figures
    make datasheet-plots   # the datasheet's plots from the runs of the last make check

`make check` is the project's test command, and `.ci/run` runs it in a clean clone. The sign-off is made by
`signoff`, a tool that the project needs and does not contain (`signoff help`). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`,
which CI prints.

`make check` and `make sim` run `make setup` first, which installs the Debian packages they use (tcl, and
gnuplot-nox for the plots) where they are missing and stops if a tool of the machine image (ngspice,
xschem, Yosys, Icarus, Magic, Netgen, KLayout, OpenROAD and its flow scripts, signoff) or the kit is absent.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: sampler, ladder, preamplifier, latch, bias, clock generator |
| spice/ | tyrwin_array (eight pairs, averaging network, termination, dummies), the front end up to the SR outputs, and the top level |
| rtl/ | the encoder in SystemVerilog |
| model/ | the real-number model and its Icarus benches (model ramp, code density, buck record) |
| flow/ | the encoder's configuration and SDC for the stock OpenROAD flow |
| scripts/ | netlisting, encoder synthesis and its Icarus image, the array's layout in Magic, plots, CPU times, the crossings table, the model records |
| benches/ | ngspice decks and the converter fixtures |
| measure/ | Tcl post-processing and the command benches (offset, model, logic, flow) |
| tests/ | tcltest cases of the measurements, the encoder, logic and reset benches in Icarus, planted faults |
| doc/ | datasheet, design review table, design failures, corner crossings, plots and the layout picture |
| crossings/ | the configuration of the crossings and overrange runs, outside CI |

Leaf cells are netlisted by xschem with the kit's symbols, which write junction areas. Estimated wire loads
are capacitors named CW on the long nets; the drawn array has none, since its extraction holds them. The build
writes the array's .mag and GDS into build/layout, and neither is committed. The encoder is synthesised by
`scripts/synth_encoder.tcl` with Yosys to sky130_fd_sc_hd (74 cells, of which 15 are the buffers on the thermometer
inputs, so each SR output drives one gate) and written as a SPICE subcircuit of kit
cells. `scripts/encoder_cosim.tcl` compiles the same gate netlist with the kit's Verilog models into an Icarus
image and wraps it in a d_cosim subcircuit, with one kit inverter on each input for every cell pin that the
input drives and a kit buffer on each output.

## Benches

Every full-converter bench drives VIN through 500 Ohm, REFH and REFL through 10 Ohm, CLK through 50 Ohm with
100 ps edges and PD through 50 Ohm, and loads each output with one kit inverter (benches/fixture.inc). The
func, wakeup, power and powerdown benches simulate the whole converter with every encoder gate as transistors
(benches/converter.inc). The sine and ramp benches take the front end on transistors and the same gate netlist
in Icarus through d_cosim (benches/converter_cosim.inc), which halves their time. In func and ramp the input
level changes 8 ns after a sampling edge, after every latch has decided and before the next track phase.
Every simulation uses KLU, which takes about a quarter off the converter benches.

Every block bench that needs VBN takes it from tyrwin_bias with PD low through 50 Ohm, so the array, offset,
sampler and model benches see the tails of 47, 32 and 65 uA that the bias gives at tt, ss and ff. The latch
benches take STB from the clock generator with fifteen latches on it, and load Q with the encoder's first
stage, one sky130_fd_sc_hd__buf_2 on each thermometer input, with its wire. The kick bench (measure/kick.tcl)
runs the front end on its own strobe and finds each of the fifteen transitions to 0.1 mV in held VH by a
search over VIN, one conversion of each transition in a run, each after a step of half the window. Transitions
1, 8 and 15 are also reached from the other side, and the bench prints their memory (half the difference of
the two sides, positive when the chain lags the step) and their fixed part (the mean). Transition 8 is also
found after a whole sample at 0 V and at VDD, with the input changed 5 ns before the sampling edge, and VH's
fall in the 0.3 ns after the strobe is printed. The first run only learns each slot's pedestal, and six more
runs halve a bracket that starts at the DC crossing. The row kick_settling takes the largest difference from
the DC crossings over both sides and leaves the full-scale steps out. The sampler bench also prints the
acquisition time of a step from 0 V and from VDD to 0.900 V through 500 Ohm in track, the time until VH
stays within 4 mV of its value 59.5 ns after the step.

CPU seconds of each bench run in the clean-clone run of `.ci/run` on commit 40e7fca, before this change (ngspice's analysis time,
from `tclsh scripts/cpu_times.tcl`; the command benches print their own). The whole run took 67 minutes (4,064 s)
on 8 cores, of which the tyrwin configuration's spec check took 61 minutes and its faults 6; two recovery runs
at low priority shared the machine for about 30 minutes of it. The kick bench grew from about 520 to about
1,330 CPU-s a corner with its second sides, full-scale slots and finer search, which is most of the difference
from the 43 minutes of the run before.

| Bench | What it runs | tt | ss | ff |
|---|---|---|---|---|
| ramp | 140 steps of 2 mV after 11 wake cycles, encoder in Icarus | 837 | 844 | 871 |
| sine | 100 conversions of 6.5 MHz after 11 wake cycles, encoder in Icarus | 719 | 733 | 716 |
| wakeup | 0.908 V, 62 cycles with a PD pulse | 542 | 554 | 535 |
| func | 42 samples, 16 mid-code levels twice | 397 | 421 | 414 |
| power | the sine, 40 cycles, average of the last 30 | 417 | | |
| model | array sweep, sampler, start-up and a 140-step ramp to the SR outputs | 1736 for all three | | |
| kick | array sweep and seven transients of 23 conversions, extracted array | 1308 | 1390 | 1304 |
| powerdown | PD high, 10 cycles | | | 39 |
| clkgen | strobe and phase timing, power-down current | 53 | 53 | 50 |
| sampler | five levels, a step, three small steps and the acquisition steps; twelve runs over corners and supplies | 58 to 68 a run | | |
| array | DC sweep of ladder and array | 29 | 47 | 30 |
| offset | sweep and fifteen latch searches on the clock generator's strobe, 30 samples at tt and at ff | 929 for all 60 | | |
| latch | at -40, 27 and 85 C | 56 to 62 | 54 to 65 | 48 to 62 |
| latch_offset | 30 samples at each corner | 316 for all 90 | | |
| startup, bias_loop | | 5, < 1 | 4, < 1 | 4, < 1 |
| flow | the stock OpenROAD flow on the encoder, NUM_CORES = 2 | not timed in the CI run (about 150 CPU-s by `make flow` alone) | | |

The sampler bench's 5 ps step went to 20 ps in this change, which reads every pedestal within 0.06 mV of the
finer step in a third of the time.
