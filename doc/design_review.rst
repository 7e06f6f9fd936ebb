.. ===========================================================================
.. design_review.rst : review findings of the channel plan
.. ===========================================================================

Isasigma design review
======================

1. Findings
-----------

The plan of the channel was reviewed against the specification before any
circuit was drawn. Each finding below gives the failing case found by hand
calculation, its severity, the fix that the plan carries, and the run or test
that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A standard pfet_01v8 input pair needs about 0.93 V of source-gate
       voltage at ss_cold, above the 0.81 V left over VCM = VDD/2.
     - blocking
     - Input array, DAC segments and mid-rail switches are low-threshold
       devices. A single input unit is swept at ss_cold first.
     - unit_sweep bench at ss_cold (design notes, section 1). Rows function,
       pedestal_range and tia_pm at ss_cold.
   * - 2
     - TIA noise near multiples of 512 kHz aliases into the band because
       nothing limits the TIA output bandwidth before Cs1 samples it.
     - blocking
     - Cf of about 20 pF and Co of about 50 pF across the outputs keep the
       crossover below 256 kHz. The model folds the TIA spectrum up to 20 MHz.
     - tia_loop crossover at three corners. The sndr bench folds the TIA's
       .noise spectrum with Cs1 attached up to 20 MHz at every corner and
       prints the aliased share (2.8 to 3.8 pA, design notes, section 15).
   * - 3
     - The noise row fails at ff_hot when the low resistor corner and the end
       codes, with their extra flicker noise, are counted.
     - serious
     - Amplifier noise of at most 2.6 uV rms at every code. The noise bench
       runs codes 0, 31 and 63 and every code is judged.
     - noise bench at 85 C, three corners, three codes.
   * - 4
     - A final count within 7 of 512 does not mean a residual within 6 nA
       at ff_hot, and a pedestal beyond the span can read ok.
     - serious
     - Final count over 4096 clocks, ok within 23 of 2048, decided by the
       count alone.
     - cal_bench: made-up streams with final counts of exactly 2071, 2072,
       2025 and 2024 pin both edges of the band, and pedestals beyond each
       end of the span end at code 0 or 63 with ok cleared at three corners.
       trim: the logic against the model on each corner's transistor DAC
       curve clears ok just beyond both ends of the span.
   * - 5
     - The seventh search step at code 63 applies code 64, which wraps to 0.
     - serious
     - The seventh step is skipped at code 63 and keeps c on a tie.
     - cal_bench cases stuck at 1 (code 63, seventh step skipped) and stuck
       at 0, and a made-up stream that ties at the seventh step. The planted
       fault cal_tie_keeps_upper (a strict comparison at the seventh step) is
       caught by cal_bench.
   * - 6
     - A code change steps the TIA output by up to 21 times the offset step
       and may overload the modulator for longer than the wait after it.
     - serious
     - A wait of 64 clocks or twice the measured recovery, with a code-step
       bench at three corners.
     - codestep bench at three corners (finding 13 below). cal_bench
       checks that every code the logic applies is held in reset for exactly
       4 clocks and followed by 64 ignored clocks, and the model carries the
       TIA's step after a code change.
   * - 7
     - A span of +-45 mV at 27 C leaves too little margin at ss_cold for a
       30-sample mismatch run.
     - serious
     - Span designed to +-47 mV at 27 C, input offset sigma of 0.6 mV or less.
     - dacspan bench, rows pedestal_range and pedestal_range_mismatch.
   * - 8
     - Dividing the DAC offset by a nominal 400 kOhm overstates the reach by
       10 % at ss_cold.
     - serious
     - The dacspan bench sweeps the photodiode current to the output null.
     - dacspan bench.
   * - 9
     - The Cs1 charge kick gives a sampled-gain error of up to 10 %, worth
       0.013 in density.
     - serious
     - Co holds the TIA output. The model takes the sampled gain from a TIA
       transient with Cs1.
     - chain bench (row function_tt). The sndr and agree benches take g_s
       from a TIA transient with the modulator's front end switching Cs1 at
       the corner (0.997 at ff_hot), and agreement holds the model to the
       transistors at tt.
   * - 10
     - The offset formula fell with the code while the text said it rises,
       and the quantisation noise line was low.
     - minor
     - Formula and budget corrected.
     - The dacspan bench checks the sign (code 0 nulls a negative current).
   * - 11
     - Netlisting each DAC segment as unit devices lengthens the
       whole-channel run by about 60 %.
     - minor
     - One kit device a segment in the schematic.
     - tia_amp netlist. chain run time in the design notes.

2. Second review
----------------

A second reading of the plan against the specification gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Rows noise and tia_pm are judged on the schematic in the models
       configuration, although the specification asks for the extracted
       core. Wiring capacitance at the folding nodes could move both figures
       past their limits, and a core that fails LVS would pass every row.
     - serious
     - The drawn tia_amp gets a configuration of kind analog with DRC, LVS
       and extraction, and the noise and tia_loop benches run there on the
       extracted netlist at the same corners and limits.
     - signoff/tia_amp.toml, which runs DRC, LVS and capacitance extraction
       of the drawn core and holds noise and tia_pm on the extracted netlist
       at the three corners. The channel's configuration simulates the same
       extracted core in every bench.

3. Review of the first cut
--------------------------

The first cut was reviewed as a whole channel, and the chain bench was rerun
at ss_cold with the TIA, VCM and integrator nodes saved. The findings below
came out of that review and of a second reading of the revised plan. Each
run named under "Covered by" is recorded in the design notes with its
figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At power-up at ss_cold with -100 nA on the photodiode, both
       integrators rail and the loop rings for about 90 clocks, so the first
       counting window read 0.3320 against 0.3611.
     - serious
     - Fixed. RST shorts Ci1 and Ci2 through low-threshold transmission
       gates. The chain bench holds RST from power-up until the TIA has
       settled, as the calibration logic's hold output does under reset.
     - chain at tt, ss_cold and ff_hot. The first window at ss_cold reads
       0.3477 against 0.3479 explained by the corner's own Rf. Every window
       lies within one count of that figure, except +100 nA at ss_cold (two
       counts, explained from the saved TIA outputs).
   * - 13
     - A code change is not shown on transistors, and unaided recovery from
       overload (about 90 clocks) exceeds the 64-clock wait.
     - serious
     - Fixed. Every code change is followed by an RST pulse of 4 clocks. The
       codestep bench steps 0 to 32, 63 to 31 and 31 to 32, and the project
       row codestep_recovery holds the recovery to 32 clocks.
     - codestep at tt, ss_cold and ff_hot: 4 clocks for every step, that is,
       recovered as soon as RST falls. The step without reset is printed as
       recover_clocks_no_reset and held to no row.
   * - 14
     - The bias start-up is a capacitor kick, which a brown-out or a very
       slow ramp might spend before the core starts.
     - serious
     - Already handled. The kick node is a p+ drain in the n-well on VDD,
       so it falls with the rail and re-arms by itself. The startup bench
       now adds a dip to 0 V for 20 us and a 1 ms ramp.
     - startup at tt, ss_cold and ff_hot: all four ratios are 1.00.
   * - 15
     - VCM swings by about 50 mV every clock at ss_cold.
     - minor
     - Not stiffened. The swing is a 20 to 25 mV dip of about 20 ns at each
       phase edge, settled before either sampling edge. A copy of the run
       with 200 pF more on VCM cut it to 5 mV and moved no density or power
       figure in the fourth digit.
     - chain prints vcm_ripple_mv at every corner, held to no row.
   * - 16
     - RST has no driver at power-up while the calibration logic is in
       reset.
     - serious
     - The chain and codestep benches drive RST exactly as the hold output
       will. The hold output itself belongs to the calibration logic.
     - chain and codestep. cal_bench's reset test holds rst_n low with
       every input unknown and finds every output known and hold high, and
       its mid-search case checks that hold rises in the same time step as
       rst_n falls.
   * - 17
     - Magic's netlist is simulated finger by finger, and 14 um unit fingers
       would double the whole-channel run.
     - serious
     - Fixed. The core is drawn with 56 um fingers, the LSB segment as one
       14 um finger. The extracted core holds 170 devices against the
       schematic's 109, and every bench of the channel simulates it.
     - signoff/tia_amp.toml (DRC, LVS, extraction, noise and tia_pm on the
       extracted core). Chain run time with the extracted core, design
       notes.
   * - 18
     - The seventh search step can compare against an empty count and pick
       c + 1, and a 10-bit counter wraps a stream stuck at 1.
     - serious
     - Fixed in the calibration logic (rtl/isasigma_cal.sv): counters of 11
       and 13 bits, and the seventh step counts whichever of c and c + 1 has
       no count yet.
     - cal_bench: the -96 nA case at ss_cold keeps no trial and counts code
       0 at the seventh step, and the stream stuck at 1 ends at code 63.
   * - 19
     - The quantisation line of the noise budget used the linear formula,
       which is about 8 dB optimistic for a one-bit loop, so the margin of
       the SNDR estimate at ff_hot is only 1.4 dB and any loss beyond the
       budget matters.
     - serious
     - Budget corrected. The sndr bench prints every noise source and the
       SNDR with each loss removed in turn. It found OTA1's noise at 77 pA
       against the budgeted 5 pA, and the OTA's sinks were resized and
       integrator 1 chopped.
     - sndr at three corners: 72.0, 73.1 and 71.1 dB (design notes,
       section 15).
