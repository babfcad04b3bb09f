Design review
=============

The plan of TYRWIN was reviewed before any circuit was drawn, by reading and hand calculation against the
specification. Each finding below names a concrete case that fails, its severity, the fix that went into the
design, and the bench or run that now covers it. Where a covering part is not built yet, the row says so and the
item stands in ``signoff/pending``. R12 came from a second reading of the plan, after the first cut was built.
R13 to R16 came from a reading of the first cut, its netlists, benches, waveforms and codes, and the mismatch
estimate of R13 was computed from that cut's own array and latch samples before the chain bench existed. R17 to
R26 came from a reading of the built converter (its drawn array, circuits, benches, model and flow), and W6 and
W7 from a reading of the plan for the chain over mismatch. R33 to R41 came from a reading of the converter after
the chain work, with the kick transient's inner nodes saved, and W11 to W15 from a reading of the plan for the
front end's memory. The rows after R16 are the ones this design answers so far.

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
     - model bench, row model_agreement (0.125, 0 and 0.125 LSB at tt, ss and ff)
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
     - ``tests/encoder_tb.sv`` in Icarus; the logic bench's reset test, row logic_reset (0 unknown outputs)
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
     - logic bench with PD pulses of 3, 6 and 12 ns among longer ones, row logic_bench (0 failures); wakeup
       bench's one-period pulse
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
     - powerdown bench; ``clkgen`` bench prints its own power-down current (0.371 uA at ff after R28)
   * - R12
     - No bench measured latch offset. A latch drawn small for speed and energy with 40 mV sigma refers
       10 mV to the input through an array gain of 4, so adjacent crossings differ by about 14 mV sigma and
       many dice miss codes, while every row that runs without mismatch passes.
     - risks DNL, sine on silicon
     - A 30-sample fixed-seed mismatch bench of the latch at the array's output common mode, held to
       15 mV sigma by its own row.
     - ``latch_offset`` bench (row latch_offset_sigma, 12.6 mV at tt)
   * - R13
     - Latch mismatch was in no row that sees the whole chain. The latch's 12.6 mV sigma refers to 2.0 mV at
       the input through the array gain of 6.3 at tt (2.4 mV at ff, gain 5.2), so with the array's own 0.85 to
       1.67 mV the worst DNL of an untrimmed die reaches 0.58 LSB at the mean plus three sigma, while every row
       without mismatch or without latches passes.
     - risks DNL on silicon
     - Not met yet. A larger latch input pair cuts the offset but costs energy with its area (1.68/1 gave 6.5 mV
       and 138 fJ at ff), so the fix is a higher array gain (about 10 at tt and 12 at ff), which changes the drawn
       array; the row stands in the pending list with its three attempts.
     - ``offset`` bench: each sample's array sweep plus fifteen latch offsets found at their own crossings'
       common mode and referred through the gain there (row chain_dnl, mean plus three sigma of the worst
       DNL, 30 samples at tt and ff; 0.749 LSB at tt and 1.031 LSB at ff from the schematic in a signoff sim of 2026-12-23, open)
   * - R14
     - The sine row counts whole codes, and the coherent sine's samples sit at fixed distances from the
       transitions, so a change that doubles the lag or the static error passes until it costs a whole code.
     - medium
     - The sine bench prints the held value's own error, VH at the strobe's rise less VIN at its sampling
       edge, which holds pedestal, lag and hold feedthrough together.
     - ``sine`` bench (row sine_margin, at most 10 mV at every corner; 1.5, 3.2 and 4.1 mV at tt, ss and ff in signoff sim runs of 2026-12-23)
   * - R15
     - A VIN step during hold reaches VH at 9.4 to 9.8 % through the pfet wells on VIN, so a level that moves
       before the latches decide moves the decision.
     - minor
     - No circuit change. The feedthrough and the input slope it allows are stated in the datasheet; the sine
       bench charges it in sine_margin, and func and ramp change their level after the decision.
     - ``sampler`` bench (sampler.feedthrough_pct, 9.1 to 9.3 %); row sine_margin. An input slope S moves the
       decision by about 0.09 x S x the time from the sampling edge to the decision (4.1 ns at tt, 6.4 ns at
       ss), so a quarter LSB allows 7 mV/ns at ss, against the 5.2 mV/ns of a full-window 6.5 MHz sine
   * - R16
     - Power-down was entered and left only once, from time zero, while pulse skipping raises PD for a few
       cycles in the middle of conversion.
     - medium
     - The wakeup bench raises PD for one clock period 7 ns after edge 30, while the latches decide, and
       measures the second release like the first.
     - ``wakeup`` bench (rows wakeup_pulse, at most 10 cycles to 20 settled codes, and wakeup_pulse_ready,
       READY from the tenth edge; 3, 3 and 2 cycles and READY at edge 10 at tt, ss and ff in signoff sim runs of 2026-12-23)
   * - R17
     - Six block decks (array, offset, offset_latch, sampler, model_array, model_sampler) took VBN from an ideal
       60 uA, while the bias gives 59, 42 and 82 uA at tt, ss and ff, so the array's gain and common mode at ss
       and ff were judged on a bias that never exists.
     - risks every block row at ss and ff
     - Every block deck instantiates tyrwin_bias with PD low through 50 Ohm. On the old array this alone moved
       crossing 1 at ff from -1.45 to -2.55 mV (array_crossing missed) and the smallest gain at ss from 7.40 to
       6.18 (schematic, signoff sim of 2026-12-23).
     - every block bench; ``array``, ``offset``, ``sampler`` and ``model`` rows at tt, ss and ff
   * - R19, W6
     - Chain mismatch missed by design (0.749 LSB at tt, 1.031 LSB at ff). The ff figure was worse than
       independent crossings predicted from the latch_offset bench, because the chain's latches sat at the
       array's common mode, 1.60 V at ff: the latch offset sigma there was 17.8 mV (15.0 mV at tt, 1.33 V),
       against 13.2 mV at VDD - 0.45 V, and the ff gain was 5.2 to 6.1. Independent Gaussian crossings with the
       samples' own sigmas give 1.07 LSB at ff, so no correlation is left over.
     - risks DNL on silicon
     - The bias core is an nfet_01v8_lvt replica of an input device at its current density, so the pair gain is
       a resistor ratio. The loads went from 32 to 60 um (29 kOhm, 0.67 V drop with 45 uA tails at tt, output
       common mode 1.10 to 1.16 V at the locked corners), which lowers the latch offset sigma to 11.8 to 12.3 mV
       and raises the smallest array gain to 9.0, 8.3 and 9.5 at tt, ss and ff. Two diode-connected nfets across
       each pair's outputs clamp the swing (see W7), and the termination was set again for them. A first cut with
       a 0.8 V drop (54 uA tails) read 0.330 and 0.346 LSB; it was taken back for the track row at 1.62 V and
       85 C.
     - ``offset`` bench, row chain_dnl: 0.405 LSB at tt and 0.368 LSB at ff (schematic, 30 samples, the latches
       on the clock generator's strobe and the encoder's buffer, signoff sim of 2026-12-24);
       ``scripts/chain_table.tcl`` prints each crossing's array sigma, latch share and gain
   * - W7
     - The track row was at its limit (0.799 ns at ss), and a higher pair gain adds Miller charge on VH.
     - blocks sampler_tau
     - Measured first: with 29 kOhm loads and no clamp, a fully steered pair drops 1.6 V and its VH-side device
       goes into triode, so tau at the window top read 1.02 ns at tt (0.52 ns before). The output clamp holds
       that device in saturation, and with the 45 uA tails tau reads 0.777 ns at ss on the extracted array, with no
       change to the switch. A faster array (22 kOhm loads, 61 uA tails) put it back at 0.827 ns, because its
       outputs then follow VH in track with their Miller charge, and a switch 17 % wider did not help (0.827 ns).
     - ``sampler`` bench, row sampler_tau at tt, ss and ff
   * - R21
     - In every unit (A B B A) the A devices had a tap column on their outer side and the B devices diffusion on
       both, with no end dummy, so every pair saw a stress difference of one sign.
     - risks offset on silicon
     - A dummy device at both ends of each unit's input row (D A B B A D), one 5/0.5 nfet_01v8_lvt finger with
       every terminal on VSS. The unit pitch went from 16 to 18.7 um.
     - ``tyrwin_array`` configuration: drc, lvs (signoff's LVS drops the shorted dummies), SIGNOFF PASS
   * - R22
     - The P and N output lines of each odd pair ran 1.17 um apart for about 75 um (6.4 to 6.7 fF of mutual
       capacitance).
     - minor, inside the CI figures
     - One P/N order for every line, the long lines 3.5 um apart with VSS shields between and beside them. The
       mutual capacitance of O07 went from 6.70 to 2.94 fF (the rest is the unshielded metal 2 collectors).
     - extraction; ``kick`` bench on the extracted array (row kick_settling)
   * - R23
     - The OUTN collector spanned all four devices and OUTP only the B devices, a 2.4 % P/N wiring difference.
     - minor
     - Equal collector spans, and a shielded dummy line outside O01P and O15N like every other line. In the
       extraction the interior outputs carry 28.68 fF on P and 28.31 fF on N, of which 0.13 fF comes from the
       clamp's N row beside the VH bus.
     - extraction
   * - R24
     - The two termination resistors were single strips at 270 degrees with no dummies, while the averaging
       strips are vertical with dummies.
     - risks end crossings on silicon
     - Each termination is a chain of six vertical 26.33 um strips like the averaging strips, three beside each
       end unit, between dummy strips. The schematic lists the same six strips, since each carries its own end
       resistance (the single-strip schematic read 4.8 % low).
     - ``tyrwin_array`` lvs; array_crossing and array_dnl on the extracted array
   * - R25
     - The array had a p+ ring on VSS and no n-well ring, and nothing kept chip fill off it.
     - risks silicon
     - An n-well ring on VDD around the substrate ring, and the kit's fill block on metal 4 and metal 5 over the
       whole cell. The fill block on metal 1 to 3 is not drawn: with it, the extraction that signoff runs read
       360 fF of wiring instead of about 1,020 fF, because Magic reads those blocks back from the GDS as
       obstructions between the wires. It stands in ``signoff/pending`` with that reason.
     - drc; extraction
   * - R26
     - The pins stood in the way of the macro: opposite P/N order for odd and even crossings, 0.2 um square pins,
       VH 8 um from PDB, one VSS entry.
     - minor
     - One P/N order, pins over the full wire width, VSS strapped and pinned at both edges, VH moved to the
       right edge away from PDB and VBN.
     - ``tyrwin_array`` lvs
   * - R18
     - The latch benches loaded Q with one inverter and 6 fF and took STB from an inverter on an ideal pulse, while
       the encoder put two to four gate inputs on each SR output; with four inputs the latch energy at ff was
       123 fJ against the 100 fJ row.
     - blocks latch_energy once measured
     - The encoder's synthesis puts one sky130_fd_sc_hd__buf_2 on each thermometer input (74 cells), so each SR
       output drives one gate. The latch, latch_offset and chain benches take STB from the clock generator with
       fifteen latches on it and load Q with that buffer and its wire. The latch rows also run at -40 and 85 C
       at every corner, which covers ss, 1.62 V, 85 C.
     - rows latch_energy (at most 88.6 fJ, ff and 85 C), latch_decision (at most 2.24 ns, ss and -40 C) and
       latch_offset_sigma (12.2, 11.8 and 12.3 mV at tt, ss and ff, common mode VDD - 0.75 V), schematic,
       signoff sim of 2026-12-24
   * - R20
     - Nothing saw the latches' kick into the averaging network and VH, or the array's settling at the strobe.
     - risks DNL and sine on silicon
     - A command bench of sampler, ladder, array and fifteen latches on the clock generator's strobe finds each
       transition to 0.1 mV in held VH, each after a step of half the window, against the DC crossings of the
       same array. It read 1.217 mV at tt on the first extracted array. The cause was not the array's settling,
       as first thought, but a memory of the latch and of VBN (R33, R34): with the DP - DN equalizer in the
       latch and the low-impedance bias it reads 0.487, 0.251 and 0.699 mV at tt, ss and ff.
     - ``kick`` bench, row kick_settling at tt, ss and ff (signoff sim of 2026-12-24 on the redrawn extracted
       array). The row can fail: the first array with the strobe delay cut to 1.45 ns read 1.162 mV against
       0.968 mV as designed (tt, schematic, scratch copy), and the redrawn array with the latch of commit
       c9bfe16 reads 1.172 mV at tt
   * - R33, W11
     - The kick memory was blamed on the array's loads. VBN, the diode node of MN6, settled with a time
       constant of 3.0, 3.6 and 2.6 ns at tt, ss and ff on the eight tails, and each input step kicked it
       through the tails' Cgd.
     - blocks kick_settling
     - The whole bias core, MP5 and MN6 are four parallel copies, so every tail current stays as it was and the
       core keeps its speed (MP5 and MN6 alone at four times made the start-up 88 ns at ss, and a wider MNX
       then passed 100 ns). VBN's time constant is 0.84, 1.00 and 0.73 ns, and 0.95 ns at tt on the extracted
       array. The bias draws 98 uA in place of 26 uA. No decoupling capacitor is used. No supply row was added
       for the tails (W11).
     - startup, bias_loop, power (1.008 mW at tt) and wakeup (4 cycles at tt); the kick bench's memory figures
       (at most 0.08 mV at every corner). In the saved nodes of a scratch converter deck, the array's error at
       the strobe after a step up and a step down differs by 0.5 mV at tt with the old bias and by 0.14 mV with
       the new one
   * - R34
     - The strobe's rising edge pulls VH down while the latches integrate, and the fixed part of the kick was
       not measured.
     - blocks kick_settling
     - Measured first. The latches had a larger memory of their own: DP and DN float in reset and keep the
       last decision as 24 to 32 mV of DP - DN at the next strobe (tt and ss, scratch deck with the nodes
       saved), which pulled each transition 0.5 to 1 mV toward the last decision. A pfet_01v8_lvt across DP and
       DN, on while STB is low, brings that below 0.01 mV at tt and ss. VH still falls 6.2, 5.1 and 7.0 mV in
       the 0.3 ns after the strobe, but its share of the decision is the fixed part less the array's error at
       the strobe, 0.0, +0.14 and +0.15 mV at crossing 8, of the opposite sign to the hold edge's residue
       (+0.25, +0.19 and +0.55 mV at the strobe). Nothing was added to VH or to the latch inputs against it.
     - ``kick`` bench (memory, fixed part and VH's fall at tt, ss and ff); latch rows with the equalizer:
       latch_decision 2.25 ns at most, latch_energy 91.3 fJ at most, latch_offset_sigma 12.3, 11.9 and 12.9 mV;
       chain_dnl 0.467 and 0.439 LSB at tt and ff (signoff sim of 2026-12-24)
   * - R35
     - The tails move with supply and temperature, and the output common mode falls to 0.86 V at ff, 1.62 V,
       85 C.
     - risks sampler and latch margins
     - Printed and documented, not changed. The array bench prints each corner's tail current and common mode
       at crossing 8 (46.96, 32.43 and 65.31 uA and 1.125, 1.113 and 1.139 V at tt, ss and ff, extracted). At
       tt the tails read 44.0, 47.0 and 49.8 uA at 1.62, 1.8 and 1.98 V and 40.4, 47.0 and 52.9 uA at -40, 27
       and 85 C. The hot, low-supply crossing stays in ``signoff/pending``.
     - ``array`` bench (array.tail_ua, array.cm_v); make crossings
   * - R36, W12, W13
     - The start-up row could not see a wrong state: the ramp figure was clamped and judged against its own
       final current, and MPW gave 0.60 of MNX at ff, high resistors, -40 C.
     - risks a die stuck off its bias
     - MNX is a copy of the whole four-fold core, so MPW gives at most 0.15 of it at the corners and 0.20 at the
       crossing of high resistors, -40 C, 1.98 V. The ramp copy is timed against the release copy's final
       current and its final tail is held within 2 % of it; the clamp at 0 stays, since a copy already settled
       when the supply reaches its final value has no settling time.
     - rows bias_startup_margin (at -40, 27 and 85 C), bias_startup_ramp and bias_ramp_current; the crossing
       ff_rc_high_cold in make crossings. They can fail (scratch copies): the old start-up leg reads 0.60 at ff,
       -40 C; a ramp copy without start-up leg never starts at ss (500 ns, ratio 0); a start-up left on gives
       tails 4.3 to 5.3 times nominal (ratio row missed at tt, ss and ff)
   * - R37
     - Fill: only metal 4 and 5 carry the kit's fill block, and the extraction of a full block read a third of
       the wiring.
     - risks silicon
     - The kit's fill block was drawn over the whole array and our own extraction of the .mag (1,045 fF) given
       through the extracted key. LVS and the extraction check passed, but Magic's DRC of the read-back GDS
       marked 1,366 via enclosures that the KLayout deck finds clean, and a diffusion block broke LVS. The block
       stays on metal 4 and 5, and the keep-out is stated in the datasheet.
     - ``signoff/pending`` row array_fill_block_metal1_to_3 (tool)
   * - R38
     - P and N of every odd crossing coupled by 3.65 fF, and P carried 0.37 fF more than N in every unit.
     - risks kick_settling
     - VSS metal 2 shields between the collectors and between the averaging tracks, the clamp devices stacked
       at the unit centre, T dropped at the unit centre, and the output lines spread. P - N coupling is 1.48 to
       1.49 fF and P and N are within 0.03 fF; each output carries 27.3 to 27.4 fF.
     - doc/array_wiring.md (``make array-wiring`` from signoff's extraction); tyrwin_array SIGNOFF PASS; kick
       bench
   * - R39, R40
     - One VDD pin on the left, VH and PDB running side by side, antenna and density unchecked, and the height
       given as 141.2 um.
     - minor
     - VDD pins at both edges, PDB as a bus below the tails (VH-PDB coupling below the extraction's threshold).
       The drawn size is 193.4 x 144.84 um (28,012 um2). Antenna and density are not checked, since they belong
       to the macro, which is not drawn.
     - redrawn array; ``signoff/pending`` row array_antenna_density
   * - R41
     - After an input at 0.2 V or 0 V, a level 8 mV inside the window and set 5 ns before the sampling edge read
       one code low at ss.
     - contradicts the datasheet
     - Reproduced on commit c9bfe16 at ss with the nodes saved. Without the output clamps the conversion is as
       wrong, so the clamps are not the cause. With the DP - DN equalizer of R34 both conversions read right:
       the larger clamped swing of the 29 kOhm loads left a larger DP - DN memory in the latches. VH itself is
       still 6.4 mV short at the strobe at ss with 5 ns of setup, which belongs to the sampler, so the datasheet
       gives the input's setup time from the recovery bench.
     - ``kick`` bench (transition 8 after a sample at 0 V and at VDD); sampler bench (acq_ns); ``make
       recovery`` (outside CI)
   * - W14, W15
     - Fixes on VH would take the track budget; the CI time was not recorded.
     - would break sampler_tau; CI
     - Nothing was added to VH (sampler_tau 0.750 ns at ss). The encoder stays on transistors in func, wakeup,
       power and powerdown, and the README records the CI time.
     - sampler bench; README
   * - R28
     - The clock gate drew 1.77 uA in power-down at ff against its 1 uA budget. Five pfets with VDD across them
       leaked 1.71 uA of it, the PHI pull-up alone 0.94 uA.
     - blocks clock_gate_powerdown
     - pfet_01v8_hvt on the PHI, PHIBX, STB, CKE and PDB pull-ups. None of them drives a sampling edge. The STB
       pull-up's change moves the strobe by 0.03 to 0.06 ns.
     - clock_gate_powerdown (clkgen bench, 0.371 uA at ff); powerdown (0.683 uA at ff); strobe_delay. The
       clkgen bench on the old clock generator reads 1.77 uA and fails the row.
   * - R31
     - The flow timed its own routed netlist while the converter benches simulate the Yosys netlist, and
       flow.violations did not count slew, capacitance or fanout violations.
     - minor
     - flow.violations adds the slew, capacitance and fanout violations of both corners to the router's DRC
       and antenna counts. The datasheet names the netlist of each logic figure.
     - flow bench (0 violations of each kind, ``make flow`` of 2026-12-24). With a scratch SDC that sets a
       maximum fanout of 2, the slow corner counts 21 fanout violations, so the figure reaches the row.
   * - R27, W8
     - The pedestal at the window ends moves 11 to 27 mV for each volt of supply, because the nfet switch's
       charge on VH grows with the supply and the edge speed while the lvt dummy's does not.
     - blocks the pedestal rows
     - Not on main yet. Charge shares were measured from two widths of each dummy at tt, ss and ff at 1.62 and
       1.98 V: the nfet's share of a same-size dummy's charge rises from 0.54 (ss, 1.62 V) to 0.86 (ff) and the
       pfet's from 0.41 to 0.59. A first cut with regular-threshold dummies, the pfet dummy split between lvt and
       regular devices near its 32 um, reads 2.2 to 2.8 mV/V at 0.900 V and -3.49 to +2.62 mV at the ends, on an
       unmerged branch.
     - ``signoff/pending`` rows sampler_pedestal_low, sampler_pedestal_high and pedestal_supply_slope. The new
       slope and drift rows fail the present sampler (-13.6 mV/V at ff, +3.58 mV drift at tt).
   * - R29, R30
     - model_agreement cannot fail for a wrong model, and the model's strobe delay is fixed.
     - the row carries no evidence
     - Not on main yet. The datasheet's model section still describes the ramp comparison.
     - ``signoff/pending`` row model_fine
   * - R32
     - The datasheet gave no noise figure.
     - minor
     - An estimate from .noise: the hold capacitor's kT/C, the array at crossings 8 and 1 referred through its
       gain, and the latch's input pair over its integration time referred through the gain. 0.17 to 0.23 mV rms
       (0.011 to 0.014 LSB) at tt, ss and ff.
     - noise bench (``make noise``, outside CI); tests/noise.test
   * - Held-out cases
     - A conversion inside the window after an input above the supply read a code low at ss, and a PD release a
       fraction of a nanosecond before CLK gave READY on the eleventh edge.
     - contradicts the datasheet
     - The overrange bench follows each of its ten outside inputs by 0.796, 0.908 and 1.004 V. At tt, ss and ff
       all 30 read right on commit 450dccd; at ff, 1.62 V, 85 C four read a code high, from the array's
       recovery (not mended). The pd-setup bench releases PD at ten phases of CLK: 0.5 ns of setup gives READY
       on the tenth edge at every corner, 0.2 ns the eleventh. The overrange bench's old reading of an outside
       level counted a level as reached when one of its pairs was right; it now needs all of them, and a test
       case shows the old reading pass a wrong pair.
     - ``make overrange``, ``make pd-setup`` (outside CI); tests/measure.test; ``signoff/pending`` row
       crossing_ff_hot_low_overrange
   * - Datasheet
     - INL read 0.063 LSB at every corner; wake-up count omitted PD's release phase; power-down current omitted
       the ladder.
     - contradicts the datasheet
     - INL from the ramp; phase and ladder stated.
     - ramp bench (CI), pd-setup bench, ladder schematic
