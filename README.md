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

Every figure below comes from the schematic (no block is drawn yet), simulated with the kit's transistors, the
encoder's kit cells included, by `signoff sim signoff/tyrwin.toml BENCH --corner C` on 2026-12-23 on the
circuits of commit 939a675, and again by the full sign-off of `.ci/run` on commit f1f401e. The offset rows are sigmas of 30 fixed-seed mismatch samples at tt. Rows not met
stand in `signoff/pending` with their attempts.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| function_tt, function | func.levels_correct | 16 of 16 | 16 | 16 | 16 |
| wakeup | wakeup.cycles | <= 10 (stretch 5) | 3 | 3 | 3 |
| power | power.power_mw | <= 2.0 mW at tt | 1.102 | | |
| powerdown | powerdown.idd_ua | <= 5 uA at ff | | | 1.93 |
| sine | sine.max_error_lsb | <= 1 LSB | 1 | 1 | 1 |
| dnl | ramp.dnl_max_lsb | <= 0.5 LSB | 0.125 | 0.125 | 0.125 |
| offset_sigma_01 to _15 | offset.os01 to os15 | <= 4 mV (stretch 2.5) | 0.85 to 1.67 | | |
| bias_startup | startup.settle_ns | <= 100 ns | 39.1 | 41.3 | 36.5 |
| bias_loop | bias_loop.peak_gain_db | <= -2 dB | -5.81 | -6.10 | -5.53 |
| model_agreement | model.max_error_lsb | <= 0.3 LSB | not built | | |
| logic_bench, logic_reset | logic.* | 0 | not built | | |
| flow_setup, flow_hold, flow_violations | flow.* | | not built | | |
| array_crossing (project) | array.err_max_mv | <= 2 mV | 0.82 | 1.33 | 1.44 |
| array_gain (project) | array.gain_min | >= 4 | 6.33 | 7.43 | 5.24 |
| sampler_tau (project) | sampler.tau_ns | <= 0.8 ns | 0.624 | 0.761 | 0.594 |
| sampler_pedestal_low (project) | sampler.ped_low_mv | +-2.5 mV | -0.52 | +1.36 | -2.36 |
| sampler_pedestal_high (project) | sampler.ped_high_mv | +-2.5 mV | +0.24 | **-2.79** | +2.22 |
| latch_decision (project) | latch.decision_ns | <= 3 ns | 0.77 | 1.64 | 0.56 |
| latch_energy (project) | latch.energy_fj | <= 100 fJ | 70.7 | 51.7 | 97.1 |
| latch_offset_sigma (project) | latch_offset.offset_mv | <= 15 mV | 12.6 | | |
| strobe_delay (project) | clkgen.ts_ns | 2 to 5.5 ns | 3.36 | 4.74 | 2.64 |
| clock_gate_powerdown (project) | clkgen.idd_pd_ua | <= 1 uA at ff | | | **1.77** |

Power at tt splits into 1.085 mW from VDD, 0.066 mW from REFH and -0.049 mW from REFL. The ramp's
transitions lie within 2 mV of ideal at every corner (the ramp's 2 mV step), so INL is at most 0.063 LSB.
The sampler passes 9.5 to 9.8 % of a VIN step in hold to VH (sampler.feedthrough_pct).

![100 codes of the 6.5 MHz sine at tt](doc/sine_tt.png)

The plot (schematic, the sine bench at tt of the run above) was made by `scripts/plot_codes.tcl`, as
`make sim` makes it.

## Commands

    make sim      # the 6.5 MHz sine at tt: prints the 100 codes and writes build/sine_tt.png
    make check    # the Tcl tests, then signoff run signoff/tyrwin.toml

`make check` is the project's test command, and `.ci/run` runs it in a clean clone. The sign-off is made by
`signoff`, a tool that the project needs and does not contain (`signoff help`). Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`,
which CI prints.

`make sim` needs gnuplot (Debian package gnuplot-nox) for its plot.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: sampler, ladder, preamplifier, latch, bias, clock generator |
| spice/ | tyrwin_array (eight pairs, averaging network, termination, dummies) and the top level |
| rtl/ | the encoder in SystemVerilog |
| scripts/ | netlisting, encoder synthesis to kit cells, plots, CPU times |
| benches/ | ngspice decks, one for each bench of `signoff/tyrwin.toml` |
| measure/ | Tcl post-processing of the converter benches |
| tests/ | tcltest cases of the measurements, the encoder's Icarus bench, planted faults |
| doc/ | design review table and design failures |

Leaf cells are netlisted by xschem with the kit's symbols, which write junction areas. Estimated wire loads
are capacitors named CW on the long nets. The encoder is synthesised by `scripts/synth_encoder.tcl` with Yosys
to sky130_fd_sc_hd (59 cells) and written as a SPICE subcircuit of kit cells, which every full-converter bench
simulates as transistors. No bench uses the encoder in d_cosim or the model-free ramp.

## Benches

Every full-converter bench drives VIN through 500 Ohm, REFH and REFL through 10 Ohm, CLK through 50 Ohm with
100 ps edges and PD through 50 Ohm, and loads each output with one kit inverter. In func and ramp the input
level changes 8 ns after a sampling edge, after every latch has decided and before the next track phase.

CPU seconds of each bench run at each corner in the full sign-off of `.ci/run` in a clean clone of commit
f1f401e (ngspice's analysis time, from `tclsh scripts/cpu_times.tcl`). That run took 29 minutes on 8 cores,
the planted fault's rerun of func at tt (329 s) included, and gave the same figures as the table above.

| Bench | What it runs | tt | ss | ff |
|---|---|---|---|---|
| func | 42 samples, 16 mid-code levels twice | 366 | 388 | 367 |
| wakeup | 0.908 V, 40 cycles after PD falls | 360 | 338 | 318 |
| power | the sine, 40 cycles, average of the last 30 | 379 | | |
| powerdown | PD high, 10 cycles | | | 43 |
| sine | 100 conversions of 6.5 MHz after 11 wake cycles | 885 | 878 | 772 |
| ramp | 140 steps of 2 mV after 11 wake cycles | 1051 | 1017 | 999 |
| array | DC sweep of ladder and array | 19 | 20 | 16 |
| offset | the same sweep, 30 mismatch samples | 573 (all) | | |
| sampler | five levels, a step, three small steps, real clock generator | 46 | 51 | 45 |
| latch | +-1 mV decisions and energy | 4 | 2 | 3 |
| latch_offset | offset search, 30 mismatch samples | 57 (all) | | |
| clkgen | strobe and phase timing, power-down current | 61 | 60 | 53 |
| startup | PD release and supply ramp with the eight tails | 2 | 3 | 2 |
| bias_loop | loop gain with the eight tails | < 1 | < 1 | < 1 |

ngspice reports only the last analysis of each latch_offset sample, so that figure is the user time of
`signoff sim` for the 30 samples instead (the run of the table above). The whole sign-off is about 9,100
CPU seconds, and the ramp, at about 17 CPU-minutes a corner, is its longest single run.
