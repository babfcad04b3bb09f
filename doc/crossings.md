# Corner crossings

The locked corners pair slow transistors with -40 C, 1.62 V and high resistors and capacitors, and fast
transistors with 85 C, 1.98 V and low ones. The supply range (1.62 to 1.98 V), the temperature range (-40 to
85 C) and the kit's passives allow other pairings, and some of them are harder on a block than either locked
corner. Before the corners count as closed, each block's shortest bench is run once at four such crossings.
These runs are not part of CI.

| Corner | Transistors | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | nominal |
| ff_hot_low | ff | 1.62 V | 85 C | nominal |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |

On SKY130 the resistor and capacitor corners move together. Every crossing keeps the locked parameters
(REFL 0.772 V, REFH 1.028 V, 50 MHz).

## Run

`crossings/tyrwin_crossings.toml` includes the sign-off configuration, so the cells, [spice] options,
benches and rows are the same, and adds the four corners. `make crossings` runs

    signoff sim crossings/tyrwin_crossings.toml array sampler latch clkgen startup bias_loop \
        --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --schematic -j 2 --out build/crossings

and writes `build/crossings/crossings.md` with `scripts/crossings_table.tcl`. The ladder is simulated in the
array bench. Since `--corner` replaces each row's own corners, the clock_gate_powerdown row, which the
sign-off judges at ff alone, is judged at every crossing here.

The table below is from `make crossings CROSSINGS_JOBS=2` on 2026-12-24, on the working tree of commit 9e666ef
(the replica bias, 29 kOhm loads and output clamp). Every figure is from the schematic. `--schematic` keeps the
array on its schematic, which carries no wire loads now that the array has a layout. The pedestal rows run at
1.62, 1.8 and 1.98 V at every crossing and the latch rows at -40, 27 and 85 C, and each cell below gives the
worst of those runs.

| Row | Limit | Unit | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| bias_startup | at most 100 | ns | 47.24 | 45.65 | 44.84 | 41.59 |
| bias_loop | at most -2 | dB | -7.634 | -8.264 | -7.514 | -8.763 |
| array_crossing | at most 2 | mV | 1.656 | 0.971 | 1.839 | 1.287 |
| array_gain | at least 4 | | 8.222 | 8.864 | 8.085 | 9.823 |
| sampler_tau | at most 0.8 | ns | 0.768 | **0.896** | 0.765 | 0.688 |
| sampler_pedestal_low, worst over supply | -2.5 to 2.5 | mV | **-4.562** | **2.521** | **-4.574** | **2.502** |
| sampler_pedestal_high, worst over supply | -2.5 to 2.5 | mV | **-3.870** | **7.266** | **-3.941** | **7.162** |
| latch_decision, worst over temperature | at most 3 | ns | 2.242 | 1.126 | 2.242 | 0.590 |
| latch_energy, worst over temperature | at most 100 | fJ | 50.06 | 53.13 | 50.06 | 88.57 |
| strobe_delay | 2 to 5.5 | ns | 4.739 | 3.859 | 4.739 | 2.637 |
| clock_gate_powerdown | at most 1 | uA | 0.143 | 0.898 | 0.143 | **1.767** |

Figures in bold were judged missed by signoff. Every block works at every crossing. The latch resolves +-1 mV
in both directions on the clock generator's strobe with the encoder's input buffer on Q, the clock generator
holds STB, CKE and PHI low in power-down, and the bias mirror starts from both power-down release and a supply
ramp. The array's output common mode is lowest at ff_hot_low (0.86 V at the crossings).

## Misses

The track time constant misses at ff_hot_low (0.896 ns against 0.8 ns, at the window top). At 1.62 V and 85 C the
load drop is largest and the output common mode lowest, so the VH device of a clamped pair at the top of the
window leaves saturation and its channel loads VH. With the 0.8 V drop of the first cut of these loads it read
1.03 ns there. The case stands in `signoff/pending`.

The pedestal rows miss across the supply range as they do at the locked corners (see below): the switch
charge scales with the supply. The clock generator's power-down current at ff_rc_high is that of the locked ff
corner, since its leakage does not depend on the resistors.

The nearest of the other rows to their limits are array_crossing at ss_rc_low (1.84 mV against 2 mV) and the
latch decision at ss_cold and -40 C (2.24 ns against 3 ns).

## Sampler pedestal over the supply

Because the pedestal moved with the supply, the sampler bench was also run at each locked corner with VDD at
both ends of its range (`signoff sim crossings/tyrwin_crossings.toml sampler --corner tt,ss,ff --at
vdd=1.62,1.98 --schematic`). Values are in mV, from the schematic of the first array (16 kOhm loads, working
tree of commit f4dd5dd); the table of crossings above has the pedestal of the present array at the crossings.

| Corner | VDD | At 0.772 V | At 0.900 V | At 1.028 V |
|---|---|---|---|---|
| tt | 1.62 V | +0.90 | +0.62 | +2.25 |
| tt | 1.98 V | **-3.22** | -2.16 | -1.93 |
| ss | 1.62 V | +1.37 | -0.60 | **-2.79** |
| ss | 1.98 V | **-4.36** | -2.49 | **-3.79** |
| ff | 1.62 V | **+2.50** | +4.61 | **+11.95** |
| ff | 1.98 V | -2.35 | -0.91 | +2.20 |

At every corner the pedestal falls by 11 to 27 mV for each volt of supply. We think two things add up here.
The channel charge of both nfets and the overlap charge of all four switch devices scale with the gate swing,
and the slower clock edges at low supply change how the main nfet's charge divides between VIN and VH. The
two dummies cannot hold every corner and supply within +-2.5 mV. A linear fit of their widths from runs at 15 and 17 um (nfet dummy) and 32 and 36 um
(pfet dummy) over the seven corners of the locked set and the crossings leaves at least 4.2 mV at one of them.

On that first array, the full converter at ff_hot_low still read all 16 mid-code levels right (func, 16 of 16), and every sine
code was within 1 LSB (sine.max_error_lsb = 1). The sine_margin row missed there, with VH 10.16 mV from VIN
against 10 mV. Both came from `signoff sim crossings/tyrwin_crossings.toml func` (and `sine`) `--corner
ff_hot_low --schematic`.

## What follows in the sign-off

The supply case stays in the sign-off: both pedestal rows carry `at = {vdd = [1.62, 1.8, 1.98]}`, so the
sampler bench runs at both ends and the middle of the supply range at every corner. Both rows miss there and
stand in `signoff/pending` with these figures, together with the passives case at ss (-3.0 mV with low
resistors and capacitors). The sine_margin miss at ff_hot_low has the same cause and is held by the pedestal
rows, because a sine run at every supply would triple the longest benches of CI. The clock generator's
power-down current at ff_rc_high equals that of the locked ff corner and stands in the pending list already.
