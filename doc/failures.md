# Design failures

Each failure met while building TYRWIN, with its cause and the fix.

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
