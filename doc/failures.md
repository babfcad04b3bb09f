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

## Sampler and clock phases

- **Track time constant 1.17 ns at ss.** The switch sits near threshold at 0.90 V and the array gates add about
  0.35 pF to VH. The pfet went from 20 to 64 um, the nfet from 10 to 24 um, and the hold capacitor from 0.15 to
  about 0.1 pF.
- **Codes wrong after large input steps.** In the first converter run at tt, the first conversion after a step
  of 144 mV or more read one code too far in the direction of the step (func: 9 of 16 levels). The PHI and
  PHIB drivers had been sized for 10 fF, but the switch and dummy gates are about 170 fF and 250 fF, so PHIB
  rose about 0.5 ns after PHI fell and the pfet sampled the kick that the nfet's charge had put on the 500 Ohm
  input. The phase drivers are now sized for those loads.
- **VIN coupled into VH during hold.** The dummy pfet's well sat on VIN with the main pfet's, and their VH-side
  junctions coupled about 11 % of a VIN step in hold into VH. The dummy pfet now has its own well on VH. The
  main pfet's drain junction still couples part of a step, so the func and ramp benches change their level
  8 ns after the sampling edge, after every latch has decided.
- **Pedestal follows the PHI to PHIB skew.** With the clock generator's own edges, the pedestal that was
  within +-1.7 mV on ideal phases moved by about 1 mV a picosecond of skew: +5 to -24 mV at tt before the
  dummies were tuned on the real edges, then -21 to -25 mV at ss and +12 to +25 mV at ff after tuning at tt.
  Every function level at ss and ff then read one code off.
- **Pedestal of +4.3 mV at ff with half-size dummies** on ideal phases. The dummies were set on the sampler
  bench.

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

## Clock generator

- **Strobe delay 6.8 ns at tt.** The four delay inverters had L = 2 um. With L = 1.3 um the delay is 2.6 to
  4.7 ns over the corners.

## Bias generator

- **Tail current thirteen times too high.** The first cut sized the VBN diode against all eight tails at
  once, so each tail mirrored 786 uA. The diode is now sized against one tail (W = 12, nf = 2 beside the tail's
  W = 36, nf = 4, with a 20 uA leg), which gives 59.3 uA a tail at tt. The core resistor went from L = 20 to
  32 um to bring the core branches near 5 uA.
- **Start-up settle time read negative.** In ngspice's control language `>` redirects output, so the bench's
  comparison wrote a file and the loop never ran. The bench uses `gt`.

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
