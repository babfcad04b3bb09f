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
single bubbles by a majority of three and registers D[3:0]. A constant-gm mirror biases the tails. PD switches
the bias, the tails and every clock.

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

The preamplifier array is drawn (`scripts/array_layout.tcl`, ten units in one row, each pair A B B A, with load
and averaging dummies and a substrate ring). Its extracted netlist (capacitance only) replaces the schematic in
every bench of `signoff/tyrwin.toml` except `offset`, which keeps the array's schematic because the
specification puts the offset rows on the schematic. Every other block is its schematic with estimated wire
loads. In the table, "ext" marks a figure simulated with the extracted array and "sch" one with the array's
schematic. The runs are `signoff sim signoff/tyrwin.toml BENCH --corner C` on 2026-12-23 on the working tree
that became commit 8f2067f, except where a row names another run. Rows not met stand in `signoff/pending`
with their attempts.

| Row | Figure | Limit | Netlist | tt | ss | ff |
|---|---|---|---|---|---|---|
| function_tt, function | func.levels_correct | 16 of 16 | ext | 16 | | |
| wakeup | wakeup.cycles | <= 10 (stretch 5) | ext (ss, ff), sch (tt) | 3 | 3 | 3 |
| wakeup_pulse (project) | wakeup.pulse_cycles | <= 10 | ext (ss, ff), sch (tt) | 3 | 3 | 2 |
| wakeup_pulse_ready (project) | wakeup.pulse_ready_edge | edge 10 | ext (ss, ff), sch (tt) | 10 | 10 | 10 |
| sine | sine.max_error_lsb | <= 1 LSB | ext (ss, ff), sch (tt) | 1 | 1 | 1 |
| sine_margin (project) | sine.vh_error_mv | <= 10 mV | ext (ss, ff), sch (tt) | 1.51 | 3.15 | 4.05 |
| array_dnl (drawn array) | array.dnl_max_lsb | <= 0.5 LSB | ext | 0.068 | 0.052 | 0.101 |
| array_crossing (project) | array.err_max_mv | <= 2 mV | ext | 0.82 | 1.35 | 1.45 |
| array_gain (project) | array.gain_min | >= 4 | ext | 6.35 | 7.40 | 5.30 |
| chain_dnl (project) | offset.chain_dnl_lsb | <= 0.5 LSB, mean + 3 sigma | sch | **0.749** | | **1.031** |
| sampler_tau (project) | sampler.tau_ns | <= 0.8 ns | ext | 0.658 | 0.799 | 0.632 |
| sampler_pedestal_low (project) | sampler.ped_low_mv, at 1.62 / 1.8 / 1.98 V | +-2.5 mV | ext | +0.86 / -0.50 / **-3.10** | +1.30 / -0.91 / **-4.21** | +2.42 / +0.47 / -2.26 |
| sampler_pedestal_high (project) | sampler.ped_high_mv, at 1.62 / 1.8 / 1.98 V | +-2.5 mV | ext | +2.19 / +0.26 / -1.82 | **-2.66 / -3.08 / -3.64** | **+11.40 / +6.59** / +2.11 |
| model_agreement | model.max_error_lsb | <= 0.3 LSB | ext | 0.125 | 0 | 0.125 |

The array rows come from `signoff run signoff/tyrwin_array.toml`, which also passes DRC (KLayout's deck and
Magic's full rules), LVS and extraction (16,555 um2, 676.5 fF of wiring) and catches the planted layout fault.
The chain_dnl figures are from 30 fixed-seed samples before the offset sweep went to 1 mV steps. The sampler
rows are from the hold capacitor of 6 x 6 um, chosen because the drawn array's VH load put tau at ss at
0.821 ns with the 7 x 7 um capacitor. The rows of the first cut that this session did not run again (power,
powerdown, dnl, the offset sigmas, bias, latch and clock generator rows) are given in the previous results of
commit f4dd5dd: power 1.102 mW at tt, power-down 1.93 uA at ff, DNL 0.125 LSB, offset sigmas 0.85 to 1.67 mV,
bias start-up 36.5 to 41.3 ns, latch decision 0.56 to 1.64 ns and energy 51.7 to 97.1 fJ, latch offset sigma
12.6 mV, strobe delay 2.64 to 4.74 ns, and the clock gate's power-down current 1.77 uA at ff (open).

The block benches were also run at the crossings of the supply, temperature and passives ranges (`make
crossings`, outside CI, schematic); `doc/crossings.md` has every figure. The pedestal moves with the supply,
so both pedestal rows now run at 1.62, 1.8 and 1.98 V at every corner and stand open.

A VIN change during hold reaches VH at 9.1 to 9.3 % (sampler.feedthrough_pct, extracted array). An input
slope S moves a decision by about 0.09 x S x the time from the sampling edge to the decision (4.1 ns at tt,
6.4 ns at ss), so a quarter LSB of error allows 7 mV/ns at ss. A full-window 6.5 MHz sine peaks at 5.2 mV/ns,
and sine_margin counts this effect. The func and ramp benches change their level after every latch has
decided.

The real-number model (model/tyrwin_model.sv) gets its parameters at each corner from the model bench. The
transitions are the fifteen crossings of VH in a DC sweep of ladder and array, the pedestal is VH at the strobe
less VIN at five input levels, and the wake-up time is the bias settling time after PD falls. The bench then
runs its own transistor ramp, 140 steps of 2 mV through the fifteen SR outputs, and the model in Icarus on the
same ramp, and compares the transitions. The encoder is left out of this ramp to save CPU time, and two kit
inverters on each Q and four on CKE stand in for its input load. Q_k is read 1 ns before the next edge, and
transition k lies midway between the first step with Q_k high and the step before it. A later step with Q_k low
again is counted and printed as non-monotonic and does not move the transition. None has been seen. Both sets
of transitions lie on the same 2 mV grid, so the agreement is read in steps of 0.125 LSB. The model_agreement
figures are from `signoff sim signoff/tyrwin.toml model --corner C` on the working tree of this change. At ff
the four lowest transistor transitions lie one step below the model's. There the pedestal is largest (-2.3 mV
at 0.772 V) and the strobe comes 2.64 ns after the edge, and the array's output has not yet followed VH all the
way. At the strobe, the array's first output pair crosses at 787.3 mV of VIN, 1.6 mV below the model's
788.9 mV. The bench takes about 740 CPU-s a
corner, of which the ramp is 650 s, on a loaded machine.

![The drawn preamplifier array](doc/array_layout.png)

The picture is made from the GDS by `scripts/layout_png.py` (`make layout-png`).

![100 codes of the 6.5 MHz sine at tt](doc/sine_tt.png)

The sine plot (schematic, the sine bench at tt of commit 939a675) was made by `scripts/plot_codes.tcl`, as
`make sim` makes it.

## Commands

    make sim      # the 6.5 MHz sine at tt: prints the 100 codes and writes build/sine_tt.png
    make check    # the Tcl tests, then signoff run signoff/tyrwin.toml

`make check` is the project's test command, and `.ci/run` runs it in a clean clone. The sign-off is made by
`signoff`, a tool that the project needs and does not contain (`signoff help`). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`,
which CI prints.

Both commands run `make setup` first, which installs the Debian packages they use (tcl, and gnuplot-nox for
the plot) where they are missing and stops if a tool of the machine image or the kit is absent.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: sampler, ladder, preamplifier, latch, bias, clock generator |
| spice/ | tyrwin_array (eight pairs, averaging network, termination, dummies) and the top level |
| rtl/ | the encoder in SystemVerilog |
| scripts/ | netlisting, encoder synthesis to kit cells, the array's layout in Magic, plots, CPU times, the crossings table |
| benches/ | ngspice decks, one for each bench of `signoff/tyrwin.toml` |
| measure/ | Tcl post-processing of the converter benches, and the offset bench's two decks |
| tests/ | tcltest cases of the measurements, the encoder's Icarus bench, planted faults |
| doc/ | design review table, design failures, corner crossings, the layout picture |
| crossings/ | the configuration of the crossings runs, outside CI |

Leaf cells are netlisted by xschem with the kit's symbols, which write junction areas. Estimated wire loads
are capacitors named CW on the long nets; the drawn array has none, since its extraction holds them. The build
writes the array's .mag and GDS into build/layout, and neither is committed. The encoder is synthesised by `scripts/synth_encoder.tcl` with Yosys
to sky130_fd_sc_hd (59 cells) and written as a SPICE subcircuit of kit cells, which every full-converter bench
simulates as transistors. No bench uses the encoder in d_cosim or the model-free ramp.

## Benches

Every full-converter bench drives VIN through 500 Ohm, REFH and REFL through 10 Ohm, CLK through 50 Ohm with
100 ps edges and PD through 50 Ohm, and loads each output with one kit inverter. In func and ramp the input
level changes 8 ns after a sampling edge, after every latch has decided and before the next track phase.

CPU seconds of each bench run at each corner in the full sign-off of `.ci/run` in a clean clone of commit
f1f401e (ngspice's analysis time, from `tclsh scripts/cpu_times.tcl`), before the array was drawn. That run
took 29 minutes on 8 cores. These times have not been measured again in a full run. Single runs of this
session, on a loaded machine, took longer: func at tt 644 s on the schematic and 900 s with the extracted
array, wakeup (now 62 cycles with the power-down pulse) 769 s at tt and 1,232 to 1,246 s at ss and ff, sine
1,626 s at tt, the array bench 49 s a corner with the extracted array and 1 mV steps, and the offset bench about
40 s a sample.

| Bench | What it runs | tt | ss | ff |
|---|---|---|---|---|
| func | 42 samples, 16 mid-code levels twice | 366 | 388 | 367 |
| wakeup | 0.908 V, 40 cycles after PD falls (now 62 cycles with a PD pulse) | 360 | 338 | 318 |
| power | the sine, 40 cycles, average of the last 30 | 379 | | |
| powerdown | PD high, 10 cycles | | | 43 |
| sine | 100 conversions of 6.5 MHz after 11 wake cycles | 885 | 878 | 772 |
| ramp | 140 steps of 2 mV after 11 wake cycles | 1051 | 1017 | 999 |
| array | DC sweep of ladder and array | 19 | 20 | 16 |
| offset | the same sweep, 30 mismatch samples (now with fifteen latch searches, at tt and ff) | 573 (all) | | |
| sampler | five levels, a step, three small steps, real clock generator | 46 | 51 | 45 |
| latch | +-1 mV decisions and energy | 4 | 2 | 3 |
| latch_offset | offset search, 30 mismatch samples | 57 (all) | | |
| clkgen | strobe and phase timing, power-down current | 61 | 60 | 53 |
| startup | PD release and supply ramp with the eight tails | 2 | 3 | 2 |
| bias_loop | loop gain with the eight tails | < 1 | < 1 | < 1 |

ngspice reports only the last analysis of each latch_offset sample, so that figure is the user time of
`signoff sim` for the 30 samples instead (the run of the table above). The whole sign-off is about 9,100
CPU seconds, and the ramp, at about 17 CPU-minutes a corner, is its longest single run.
