Design review
=============

The plan of TYRWIN was reviewed before any circuit was drawn, by reading and hand calculation against the
specification. Each finding below names a concrete case that fails, its severity, the fix that went into the
design, and the bench or run that now covers it. Where a covering part is not built yet, the row says so and the
item stands in ``signoff/pending``. R12 came from a second reading of the plan, after the first cut was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With equal load and averaging resistors and nothing beyond the window, the averaging network pulls
       crossings 1 and 15 about 17 mV toward the centre (crossings 2 and 14 about 13 mV), so codes 1, 2, 13 and
       14 read wrong at their mid-code levels.
     - blocks function
     - End termination that feeds a signal of the right sign into each end node from outside it; averaging
       ratio and termination chosen from the DC sweep at tt, ss and ff.
     - ``array`` bench (every crossing within 2 mV, three corners); func, ramp and sine benches
   * - R2
     - The track time constant left out the array's gates on VH. With them, tau reaches 2 to 2.8 ns at ss and a
       full-window step needs over 10 ns; at 0.90 V, ss, -40 C, 1.62 V both switch halves sit at threshold.
     - risks sine
     - Whole VH node held to tau <= 0.8 ns through the 500 Ohm source, smaller hold capacitor, switch sized at
       0.90 V in the slow corner, PMOS well tied to VIN.
     - ``sampler`` bench with the array as load and the clock generator driving it (tau and pedestal at five
       levels, three corners; the pedestal at the window top at ss is -2.8 mV, open); sine bench
   * - R3
     - A single mid-window pedestal leaves the model's end transitions about 0.3 LSB off at ff, because the
       switch charge changes with VIN.
     - risks model agreement
     - The model takes the pedestal as a function of input from the sampler bench's five levels.
     - model bench (not built yet, listed in pending)
   * - R4
     - No budget for static error: pedestal plus end-crossing error inside the old budgets moves a mid-code level
       of code 14 to 15, and static error plus sine lag reached 17.6 mV.
     - risks function, sine
     - Static error of each transition <= 6 mV, sine lag plus static error <= 12 mV, pedestal within
       +-2.5 mV at both window ends.
     - ``sampler`` and ``array`` benches with their own rows; func and sine benches
   * - R5
     - With the strobe held low, both StrongARM outputs sit high and the NAND SR latch has no input, so the
       simulator can settle at its midpoint in power-down, drawing current or failing to converge.
     - risks power-down, wake-up
     - PDB clears every SR latch to 0 while PD is high; the power-down bench is a transient that starts with
       CLK low.
     - powerdown bench at ff; wakeup bench
   * - R6
     - A reset coded on the edge of PD never fires in Icarus when PD is high from time zero with the clock
       stopped, so D and the counter stay unknown.
     - risks logic bench
     - PD clears every encoder register asynchronously; the reset test raises PD after time zero with the
       clock stopped.
     - ``tests/encoder_tb.sv`` in Icarus; the logic bench and reset test rows are not built yet (pending)
   * - R7
     - The bias start-up was budgeted without its load. The eight tails put about 1 pF on VBN, which takes 30 to
       60 ns to charge from a small branch.
     - risks bias start-up, wake-up
     - Start-up and loop benches carry the eight tails on VBN; the wake-up budget counts the VBN line.
     - ``startup`` and ``bias_loop`` benches at three corners; wakeup bench
   * - R8
     - On a supply ramp with PD low, or after a PD glitch shorter than a flop's reset pulse, READY can read high
       while the bias restarts.
     - minor
     - The datasheet requires PD high while VDD ramps and PD pulses of at least one clock period.
     - logic bench (not built yet, listed in pending)
   * - R9
     - The full-circuit benches were estimated at a third of their real CPU time, so long runs could hit the
       default 30-minute limit.
     - risks CI time
     - CPU time of every bench measured in the first full run and given in the README; long benches set their
       minutes; planted faults aim at short benches.
     - the CI run
   * - R10
     - Averaging leaves about 0.6 of the pair gain at the end crossings, so a pair gain of 5 gives 3 there and
       latch offset refers to 5 mV.
     - minor
     - Pair gain >= 7 at every corner; array gain >= 4 at every crossing, the ends included.
     - ``array`` bench prints the gain at each crossing (row array_gain)
   * - R11
     - A clock gate that passes only whole pulses needs a latch on the free-running clock, about 0.8 uA at ff,
       1.98 V, 85 C, so "no VDD current in power-down" could not hold.
     - minor
     - Budget of 1 uA for the clock gate inside the 5 uA power-down limit.
     - powerdown bench; ``clkgen`` bench prints its own power-down current (1.77 uA at ff with the switch
       drivers, open)
   * - R12
     - No bench measured latch offset. A latch drawn small for speed and energy with 40 mV sigma refers
       10 mV to the input through an array gain of 4, so adjacent crossings differ by about 14 mV sigma and
       many dice miss codes, while every row that runs without mismatch passes.
     - risks DNL, sine on silicon
     - A 30-sample fixed-seed mismatch bench of the latch at the array's output common mode, held to
       15 mV sigma by its own row.
     - ``latch_offset`` bench (row latch_offset_sigma, 12.6 mV at tt)
