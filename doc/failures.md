# Design failures

Each failure met while building TYRWIN, with its cause and the fix. Figures are from the schematic.

## Array and ladder

- **End crossings pushed outward.** With a 16 kOhm crossed termination, crossing 1 moved by -25 mV and
  crossing 15 by +23 mV at tt. The termination was about three times too strong. It is now about 54 kOhm,
  set on the array sweep at tt, ss and ff.
- **Interior crossings pulled toward the centre.** Crossings 3 to 5 read +1.0 to +1.3 mV and 11 to 13 read
  -0.5 to -1.2 mV with exact taps, because the array compresses the crossing spacing by about 1.3 % and the
  10 Ohm reference drive shrinks the window by about 0.6 mV at each end. Each ladder end section is now 0.45 of
  a unit less 10 Ohm instead of a half unit.
- **End crossing 1 at -2.55 mV at ff on the real bias.** The array bench's ideal 60 uA hid it. The real bias
  gives 82 uA at ff, which moves the balance between the averaging network and the crossed termination. It is
  mended by the new bias below, whose gm follows the input devices.
- **Track time constant doubled by the larger load drop.** With 29 kOhm loads a fully steered pair drops 1.6 V.
  Its VH-side device then sits deep in triode (drain near 0.23 V, gate near 1.0 V), and its channel loads VH.
  At the window top, seven pairs do this, and tau read 1.02 ns at tt against 0.52 ns before. Two
  diode-connected nfets across each pair's outputs now clamp the differential swing, so the device that takes
  the whole tail stays saturated. tau reads 0.80 ns at ss on the schematic.
- **End crossings pulled inward by the clamp.** The clamp also limits the far end's full-scale signal that the
  crossed termination brings in, so with the 214 um termination crossings 1 and 15 moved 3 to 3.7 mV toward the
  centre. The termination is now 158 um.
- **Array outputs still settling at the strobe, not fixed.** The kick bench read 1.22 mV at tt on the extracted
  array. After a step of half the window, crossing 8's differential output was still moving by 4.3 mV/ns at
  the strobe, because the 29 kOhm loads and about 29 fF of wiring on each output give a time constant near
  1.5 ns. A later strobe helped little (1.07 mV with 0.63 ns more, 0.91 mV with 1.3 ns more, which the strobe
  delay row does not allow at ss). Loads of 22 kOhm with 61 uA tails (the same drop and gain) read 0.85, 0.78 and
  1.04 mV at tt, ss and ff, but the faster outputs then follow VH during track, so their Miller charge put the
  track time constant at 0.827 ns at ss. Those loads were taken back, and kick_settling stands in the pending
  list.

- **One code high after a high input at ff, 1.62 V, 85 C, not fixed.** The overrange bench (2026-12-24, commit
  450dccd, extracted array) read 1.004 V as code 15 after inputs of 1.5 V or more, with 12 ns of setup. The
  pairs' input devices are deep in triode for such an input, and when VH falls back the common source of pair 1
  undershoots and is still recovering at the sampling edge, so it pulls 3.8 to 6.3 mV of charge onto VH through
  the gates. An ideal copy of VH on the array's input removed it in a scratch copy; the sampler's wells and VBN
  are not the cause. It needs the array's input devices kept out of deep triode above the window, with the
  layout redone.

## Array layout

- **Schematic refused by LVS.** The estimated wire loads (CW) of the array count as ideal elements. They were
  removed from the array's netlist once the layout existed, since the extracted capacitance replaces them.
- **Metal 1 minimum area.** The unused lower gate contacts of the single-finger L = 0.15 um switch devices were
  under 0.083 um2. Each now has a 0.5 x 0.23 um metal 1 patch.
- **Latch-up tap distance, 162 places.** With only the outer substrate ring, the input pairs sat up to 23 um from
  a tap. Tap columns now run between the units and join the VSS bus.
- **Tap spacing.** The tap columns stopped 0.1 um short of the ring. They now run into it.
- **Layout drawn at twice its size.** Without `snap internal`, `box values` read other units. The script sets
  `units internal` and `snap internal` before it draws.
- **A failed layout script reported success.** Magic exits 0 after a Tcl error in batch mode, so the make rule
  removes the GDS first and checks for it afterwards.
- **Extracted array four times slower in the DC sweep.** The drawn array has 180 single-finger transistors
  where the schematic has 40 multi-finger ones, and the sweep of 0.25 mV steps took 168 s at tt. The array
  bench now steps 1 mV, which reads every crossing within 0.01 mV of the finer sweep in a quarter of the time.

- **Fill block hid the wiring capacitance.** With the kit's fill block on metal 1 to 3 over the array, the
  extraction read 360 fF of wiring instead of about 1,020 fF, because Magic reads those blocks back from the GDS
  as obstructions between the wires and computes no sidewall or fringe capacitance for them. The same read-back
  gave 1,018 false via1 enclosure marks. The array now blocks fill on metal 4 and 5 only.
- **Fill block refused by DRC.** After the redraw we drew the kit's fill block on metal 1 to 5 again (Magic's
  fillblock, GDS 62/24, 105/52, 107/24, 112/4 and 117/4) and gave signoff our own extraction of the .mag through
  the `extracted` key. LVS and the extraction check passed (1,045 fF in our extraction, 405 fF in signoff's),
  but Magic's DRC of the read-back GDS marked 1,366 via enclosures (1,158 via.5a, 168 via2.4a, 40 met2.5) that
  the kit's KLayout deck finds clean. A diffusion and poly block (22/24, from obsactive in a subcell) does worse,
  because the read-back paints it over the devices: LVS found no resistors and Magic gave 9,681 licon.7 marks.
  The array keeps the block on metal 4 and 5.
- **Uncrossed termination could not be drawn on one layer.** Crossed, the two termination links nest and never
  meet, but uncrossed they overlap, so the planted fault shorted them. The chain ends now rise on metal 3, and the
  fault only swaps the link rows.
- **Outer shield against the termination riser.** With the outer shields at 3.51 um from the unit centre, the
  last termination strip's metal 3 riser came within 0.3 um of unit 1's shield. The shields sat at 3.2 um
  until the lines were spread, and now sit at 4.5 um, the farthest that leaves the riser 0.35 um clear.
- **Dummy output lines cut at the clamp.** The clamp loop reused the variable that the dummy units later took as
  the top of their output lines, which then stopped at the clamp row (metal 3 spacing and width errors, and LVS
  split the dummies' outputs from their loads). The loop has its own variable.
- **Clamp vias 0.12 um apart.** With the two clamp devices stacked at the unit centre, both via1s of a device
  first sat at one height, and the metal 1 around them came 0.12 um apart (160 marks in Magic, 20 in KLayout).
  Each device now takes its gate's output at the top of its diffusion and the other output at the bottom.
- **P heavier than N after the shields went in.** The collectors and the tracks are each stacked, and the upper
  collector sits next to the gate bars while the lower track sits next to the VDD bus. With P on top in both,
  P carried 0.82 fF more than N. An earlier try with VSS shields below, between and above the tracks added
  1.4 fF to each output, saved only 0.9 fF of coupling and still left P 0.70 fF heavier. The N track now runs
  below the P track with one shield between them, 0.14 um nearer P, which leaves P and N within 0.03 fF of
  each other.
- **Termination strip 5 nm long.** On the 5 nm grid a strip came out 26.335 um and the extraction read 26.34 um.
  Strips are rounded to 10 nm, so the schematic's chain and the extraction carry the same length.

## Sampler and clock phases

- **Track time constant 1.17 ns at ss.** The switch sits near threshold at 0.90 V and the array gates add about
  0.35 pF to VH. The pfet went from 20 to 64 um, the nfet from 10 to 24 um, and the hold capacitor from 0.15 to
  about 0.1 pF.
- **Codes wrong after large input steps.** In the first converter run at tt, the first conversion after a step
  of 144 mV or more read one code too far in the direction of the step (func: 9 of 16 levels). The PHI and
  PHIB drivers had been sized for 10 fF, but the switch and dummy gates are about 170 fF and 250 fF, so PHIB
  rose about 0.5 ns after PHI fell and the pfet sampled the kick that the nfet's charge had put on the 500 Ohm
  input. The phase drivers are now sized for those loads.
- **Pedestal moved by 40 mV across corners.** With the clock generator's own edges, the pedestal that was
  within +-1.7 mV on ideal phases read -21 to -25 mV at ss and +12 to +25 mV at ff after tuning at tt, and
  every function level at ss and ff read one code off. The PHI edge (main nfet off, pfet dummy on) and the
  PHIB edge (main pfet off, nfet dummy on) each move about 100 mV worth of charge and cancel only against
  each other. We first moved the dummy pfet's well from VIN to VH to cut hold feedthrough, and its threshold
  then no longer followed the main pfet's. Matching the PHI and PHIB paths alone (a phase splitter of an
  inverter and an always-on transmission gate, then equal stages) held the skew at -13 ps at every corner but
  left ss and ff 28 mV apart. The dummy pfet's well is back on VIN, the nfet dummy is 15 um and the pfet
  dummy 32 um, which gives -2.8 to +2.2 mV over the window at the three corners.
- **Pedestal of -2.8 mV at the window top at ss, still open.** Both dummies shift the pedestal at every
  corner but tilt it the same way at ss and ff, while the residual slope over the window is -4 mV at ss and
  +4.6 mV at ff. A 16 um nfet dummy puts ff at +4.4 mV instead.
- **VIN couples into VH during hold, not fixed.** The VH-side junctions of the main and dummy pfets sit on the
  VIN well and pass 9.4 to 9.8 % of a VIN step in hold to VH (sampler bench). A 240 mV level change 1 ns after
  the edge moved the conversion by a code, so the func and ramp benches change their level 8 ns after the
  sampling edge, after every latch has decided. With the sine's 5.2 mV/ns the effect is about 1.5 mV.
- **Pedestal moves with the supply, not fixed.** The crossings of the ranges showed the pedestal falling by 11
  to 27 mV for each volt of supply at every corner: +11.3 mV at the window top at ff, 85 C, 1.62 V (+2.2 mV
  at 1.98 V), and -3.2 to -4.4 mV at tt and ss with 1.98 V. The switch charge scales with the gate swing, and
  the slower edges at low supply change how the main nfet's charge splits between VIN and VH. A linear fit of
  the two dummy widths over seven corners leaves at least 4.2 mV at one of them, so resizing the dummies
  cannot mend it. Both pedestal rows now run at 1.62, 1.8 and 1.98 V and stand in the pending list.
- **Pedestal of -3.0 mV at ss with low passives, not fixed.** The smaller MIM capacitor turns the same injected
  charge into a larger step (-2.79, -2.90 and -3.04 mV with high, nominal and low passives).
- **Pedestal of +4.3 mV at ff with half-size dummies** on ideal phases. The dummies were then set on the
  sampler bench.

## Latch

- **Hysteresis of the first SR latch.** A NAND SR latch hung directly on the StrongARM outputs loaded them
  differently with its held state, and Q never set for +1 mV at tt. The second cut buffered both outputs into
  a NOR latch. The present latch drives NAND gates whose set and reset devices sit next to VSS, so their gate
  load does not depend on the state.
- **Offset sigma 18.8 mV.** The short cross-coupled nfets (0.5/0.15) set most of the offset, because the kit's
  mismatch grows fast for small devices. They are now 0.42/0.5, which let the input pair shrink (12.6 mV).
- **131 fJ a conversion at ff.** About 35 fJ goes into the fixed Q load, and the rest into the precharged
  nodes and the SR buffers. Removing the pair-drain precharge, the NAND SR latch and smaller devices brought it
  to 97 fJ.
- **No model for a 0.4 um finger.** A W = 0.8 um device with nf = 2 is below the 0.42 um minimum finger, and
  ngspice stops with "could not find a valid modelname". Such devices use W = 0.84 or nf = 1.
- **Latch decides the wrong way at 85 C with a 1.35 V common mode, not fixed.** On the clock generator's strobe,
  every +-1 mV strobe at tt and ss went the wrong way there, and the decision depends on the previous state
  (about +-0.8 mV at 1.05 V and 85 C, +-0.375 mV at 1.05 V and 27 C). The SR NAND's input pfets likely load
  SETB and RSTB differently with the stored state. The rows sit at VDD - 0.75 V, where +-1 mV still decides
  right, and an isolating NOR SR latch cost 108 fJ at ff.
- **Each decision pulled toward the last one.** DP and DN have no precharge device, and M4 and M5 charge them
  in subthreshold at the end of reset, so the imbalance that the last decision left on them decays too slowly.
  After a step of half the window DP - DN still read +32 or -28 mV at the next strobe at tt (+24 or -24 mV at
  ss), with the sign of the last decision, and the kick bench read transitions 0.5 to 1 mV toward the last
  decision. The same memory read one code low after an input at 0 V at ss, and it is likely what the note on
  the latch's previous state above measured. A pfet_01v8_lvt of 0.42/0.35 (M20) shorts DP to DN while STB is
  low and leaves less than 0.01 mV (tt and ss). lvt, because DP and DN sit near 0.85 V at ss, -40 C and 1.62 V.
- **Offset samples spread over every core.** `signoff sim` without `-j` runs all 30 samples at once; runs pass
  `-j` with the number of free cores.

## Clock generator

- **Strobe delay 6.8 ns at tt.** The four delay inverters had L = 2 um. With L = 1.3 um the delay is 2.6 to
  4.7 ns over the corners.
- **Clock generator power-down current 1.77 uA at ff** against its 1 uA budget. The switch drivers sized
  for 250 fF leak at 85 C. Three longer-channel attempts failed: L = 0.25 um on the four output devices
  (1.13 uA), L = 0.25 um on the whole splitter (0.89 uA, but the pedestal reached -3.5 mV at tt and -3.1 mV
  at ff), and L = 0.5 um on the two output devices that are off in power-down (0.89 uA, pedestal near +30 mV
  at ff). An operating point in power-down at ff, 85 C, 1.98 V with CLK high and low showed five pfets with
  VDD across them carrying 1.71 uA of the 1.85 uA: the PHI pull-up (0.94 uA), the PHIBX and STB pull-ups
  (0.24 uA each), PDB's (0.15 uA) and CKE's (0.14 uA). Fix: pfet_01v8_hvt on those five, none of which drives
  a sampling edge. The clkgen bench reads 0.371 uA at ff and the strobe 3.40 / 4.81 / 2.69 ns at tt / ss / ff
  (was 3.37 / 4.75 / 2.65 ns), and the powerdown bench 0.683 uA at ff (signoff sim of 2026-12-24 on commit
  58ad2c5, schematic).
- **The high-threshold pull-ups moved the pedestal, not fixed.** In the CI run of 3d39322 the pedestal at
  1.028 V at ss went from -2.82 to -4.38 mV and at 0.772 V, ss, 1.98 V from -4.31 to -5.06 mV, and the latch
  offset sigma at ff from 12.9 to 14.2 mV (limit 15). None of the five devices drives a sampling edge, so the
  path is probably their gate load on the splitter and STB drivers. No saved-node run has separated it yet.

- **READY one edge late after a PD release 0.2 ns before CLK.** The clock gate does not pass the pulse of
  an edge that comes 0.2 ns after PD falls, so CKE's first edge comes a cycle later and READY rises on the
  eleventh edge at tt, ss and ff (pd-setup bench, 2026-12-24, commit 450dccd). At 0.5 ns it passes. The
  datasheet gives PD's release a setup time of 0.5 ns to CLK instead of a change to the gate.

## Bias generator

- **Tail current thirteen times too high.** The first cut sized the VBN diode against all eight tails at
  once, so each tail mirrored 786 uA. The diode is now sized against one tail (W = 12, nf = 2 beside the tail's
  W = 36, nf = 4, with a 20 uA leg), which gives 59.3 uA a tail at tt. The core resistor went from L = 20 to
  32 um to bring the core branches near 5 uA.
- **Start-up settle time read negative.** In ngspice's control language `>` redirects output, so the bench's
  comparison wrote a file and the loop never ran. The bench uses `gt`.

- **Start-up left on with a replica core.** With MN1 an nfet_01v8_lvt at the input devices' current density,
  N1 sits near 0.55 V, and the regular-threshold sense device MNX (1/0.5) could not pull the start-up node
  against its weak pull-up. The start-up pull-down kept 2.9 uA flowing into the mirror, and each tail ran at
  94 uA (375 uA when MNX was lvt but 1 um wide). MNX is now an lvt device of 5/0.5.

- **VBN four times faster, start-up three times slower.** Scaling only MP5 and MN6 by four put MP5's larger gate
  on the core's mirror node, and the start-up settled in 83, 88 and 77 ns at tt, ss and ff (98 to 101 ns at ss
  once MNX was widened for the release margin). The whole core is now four copies as well.
- **A dead or stuck bias passed the supply ramp.** The ramp copy was timed against its own final current and
  clamped at 0, so a copy that never started (-2 pA) or whose start-up stayed on (tails at 4.3 to 5.3 times
  nominal) read 0 ns. It is timed against the PD-release copy now, and its final current must be within 2 %.

## Encoder

- **73 cells against a budget of about 60.** Encoding the corrected thermometer code as an OR of one-hot edges
  costs a wide OR per bit. Each output bit is now taken from the two ends of its blocks, which gives 59 cells.
- **Outputs with no driver after mapping.** Yosys's `check -assert` saw the kit cells without port directions.
  The synthesis script reads the Liberty file with `read_liberty -lib` before mapping.
- **False unknowns in the Icarus bench.** `$isunknown` in Icarus 13 reported known values as X. The bench
  tests `(^{D, READY}) === 1'bx` instead.

## Schematics

- **PMOS drain and source swapped.** The kit's pfet symbols have the drain at (20, 30) and the source at
  (20, -30), the reverse of the nfet symbols, so a label placed by the nfet's coordinates lands on the other
  terminal. Labels on PMOS devices follow the pfet symbol.

## Model and logic bench

- **Model file path not passed down.** Icarus 13 cannot set a `string` parameter from another parameter
  ("Unable to bind variable"). The benches give the model's `PARAMS` a literal through a macro
  (`-DMODEL_PARAMS="path"`).
- **Thermometer bit not forceable.** Icarus forces a bit-select of a variable only with a constant index and a
  constant value. A generate loop gives each thermometer bit its own force and release.
- **False unknown in the reset test.** Sampling on every output change counted one unknown when PD rose,
  because the cleared registers update one by one within the same time step. The test samples 1 ps after a
  change.
- **Buck record read one code off.** VIN printed with six decimals rounded onto transition 9 (0.916000 V).
  The record prints nine decimals.
- **Kit models without HSPICE compatibility.** A `.spiceinit` written into the model bench's run folder to
  set one thread shadowed the one that the sign-off run provides, and the kit's models ran without their
  compatibility mode (tt pedestal -1.02 mV instead of -0.47 mV). The bench writes no `.spiceinit`.
- **Model ramp one edge short.** Each step is read just before the following edge, so the transistor ramp
  must run one period past its last sample. The bench stops it one period and 1 ns after the last edge.

## Encoder flow

- **Delay cells as port buffers.** The stock `buffer_ports` placed 21 clkdlybuf4s15_1 delay cells on the
  ports, which cost 0.13 ns of setup slack at the slow corner. BUFFER_PORTS_ARGS now names
  sky130_fd_sc_hd__buf_2.
- **conb_1 padding lost between steps.** OpenROAD keeps placement padding for the session only, not in the
  database, so the padding of the one conb_1 is set again in each step's PRE hook and in POST_CTS_TCL.

## Kick bench

- **Last slot without its closing edge.** The transient stopped exactly on the last clock edge, so the table
  held one edge too few. It now stops 0.5 ns after that edge.
- **Encoder defined twice.** `converter_cosim.inc` already includes the cosim encoder, so a second include gave
  a redefinition warning. The bench includes the fixture only.
- **NaN taken as a number.** `string is double` accepts `nan`, so the worst-magnitude step took it as a value.
  Numbers are checked with a regular expression.
- **Held VH depends on the time step.** At a 25 ps step, held VH sat 0.5 mV lower than at 100 ps, and 4 of 30
  bracket-end decisions flipped at the same VIN. In held VH, 50 ps agrees with 25 ps within 0.03 mV, and the bench
  uses 50 ps.

- **Pedestal pushed a transition out of the search.** At ss a slot's pedestal reached 4.5 mV, and its first
  trial, set from a guessed pedestal, fell outside the bracket, so a 13-run search started. The first run now
  only learns each slot's pedestal, and the search starts at the DC crossing in the second run.
- **Memory blamed on the array.** The first kick analysis read the array outputs still settling at the strobe
  and tried faster loads and a later strobe. The array's own error at the strobe differed by 0.5 mV between the
  two step directions, most of it from VBN, while the transitions differed by 1.5 to 2 mV. The rest was the
  latch's DP - DN memory, found by saving the latch's inner nodes before each strobe.

## Run time

- **Sampler bench at 270 CPU-s a run.** A 5 ps step over 380 ns forced 76,000 time points, and the two
  pedestal rows run it at twelve corner and supply points. A 20 ps step reads every pedestal within 0.06 mV
  and tau within 0.001 ns of the finer one in a third of the time (tt, 1.8 V).
