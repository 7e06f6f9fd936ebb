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
       8 clocks and followed by 64 ignored clocks, and the model carries the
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
     - Fixed. Every code change is followed by an RST pulse, now 8 clocks
       (finding 31). The codestep bench steps the code and the project row
       codestep_recovery holds the recovery to 32 clocks.
     - codestep at tt, ss_cold and ff_hot (finding 30 below).
   * - 14
     - The bias start-up is a capacitor kick, which a brown-out or a very
       slow ramp might spend before the core starts.
     - serious
     - Already handled. The kick node is a p+ drain in the n-well on VDD,
       so it falls with the rail and re-arms by itself. The startup bench
       now adds a dip to 0 V for 20 us and a 1 ms ramp.
     - startup at tt, ss_cold and ff_hot, with each case judged against a
       forced-start copy (finding 32 below).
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
       14 um finger. The extracted core held 170 devices against the
       schematic's 109, and 192 since its wiring and matching were redrawn
       (findings 27 to 29). Every bench of the channel simulates it.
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

4. Review of the model, the calibration logic and the drawn core
----------------------------------------------------------------

The landing that completed the specification was rerun on a clean clone and
read in four parts: the model and its SNDR figure, the calibration logic and
its flow, the drawn core, and the channel in time. Each finding below gives
the case that failed, its severity, the fix and the run or test that now
covers it, with its figure. The design notes give each run's command.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The model chopped OTA1's noise although no transistor run showed the
       chopper toggling. Unchopped, SNDR was 67.2 dB at ff_hot.
     - serious
     - The sndr bench reads the chopper controls and ph2 from its
       transistor run of the TIA and the modulator, and the model chops
       OTA1's noise only by the pattern that the run shows, with a
       break-before-make gap above zero. The first reading found no gap at
       mid-rail, and the break-before-make pair now takes its feedback from
       the driven controls.
     - sndr at three corners: 44 clean transfer phases of 44, period 2,
       gap 0.25, 0.38 and 0.20 ns (tt, ss_cold, ff_hot). The planted fault
       chopper_slave_on_master_phase gives no clean phase and 68.10 dB at
       ff_hot (design notes, section 16.2).
   * - 21
     - Kicks of the held TIA sample, about 10 pA in the band, were left out
       of the model. With them the row failed at ff_hot.
     - serious
     - Rerun with a 10 ns step limit and with reltol 1e-5 and a 2 ns step
       limit. The kicks came from the comparator's latch flipping within one
       21 ns time step, so they are numerical, and the held-sample deck now
       limits its time step. The held samples' move with the two earlier
       decisions is carried in the model as a change of feedback level, and
       the rms left as white noise at v.
     - Kick runs at tt: 4 late decisions in 200 clocks at default settings,
       none in either tight run, rms left 3.5 uV. sndr: held noise 0.58,
       0.98 and 0.53 pA at tt, ss_cold and ff_hot (design notes, section
       16.1).
   * - 22
     - One seed and one input phase decided a margin of about 1 dB, and the
       seeds scattered by about 1 dB.
     - serious
     - sndr_db is the worst of eight fixed seeds, and the bench prints each
       seed and the mean. The level sweep and the crossings use the same
       eight seeds.
     - sndr row and the project goal on spec.sndr (design notes, section
       16.5).
   * - 23
     - The noise total at ff_hot (19.7 pA) left too little margin, and the
       crossing ss_cold_low_rc gave 70.65 dB on one seed.
     - serious
     - Cs1, Cd1 and Ci1 doubled as two units each, OTA1 a pair of OTAs on
       24 uA, every integrator 1 switch twice as wide. A project goal holds
       the worst of eight seeds at 71.0 dB at the three corners.
     - sndr worst of eight seeds at the three corners and the crossings,
       and the goal (design notes, section 16.5). ss_cold_low_rc stays
       below 71.0 dB and is listed in signoff/pending.
   * - 24
     - The release of rst_n was not synchronised, so a release near the
       clock edge with cal held high could split the search state.
     - serious
     - Two-flop reset synchroniser with asynchronous assert; hold follows
       the raw rst_n; rst_n is a false path in the flow's constraints.
     - cal_bench case of rst_n released with cal high; cal_reset 0 unknown
       outputs (design notes, section 13.9).
   * - 25
     - cal and load were not synchronised, so an edge near the clock could
       be lost or split the state.
     - serious
     - Two-flop synchronisers with the edges detected after them; load held
       for at least 2 clocks with code_in stable; both false paths.
     - cal_bench cases with cal and load 1 ns before, at and 1 ns after a
       clock edge; cal_bench 0 failures of 43 cases (design notes, section
       13.10).
   * - 26
     - done stayed high from the previous search until cal was seen, and a
       load never raised it.
     - moderate
     - done falls at the synchronised cal or load and rises when the
       search, or the load's reset and wait, has ended. The datasheet gives
       the protocol.
     - cal_bench cases that read done at once after cal and across a load
       (design notes, section 13.9; datasheet, section 6).
   * - 27
     - The tap strips of the drawn core were joined by li with one contact at
       one end, about 11 kOhm along the n-channel row's strip, which Magic's
       tap-distance rule does not see.
     - serious
     - Every tap strip carries m1 with contacts along its length and a stub
       to its rail at each end.
     - layout/tia_amp.py; DRC and LVS clean in signoff/tia_amp.toml (design
       notes, section 7.2).
   * - 28
     - The tail source was fed from one end through narrow m1 and one via2,
       about 3.5 mV of source drop and -4.6 % of tail current at tt, which
       no bench sees because extraction is capacitance only.
     - serious
     - Terminals leave on m2 to m3 tracks with one m4 trunk a net; the tail
       and both folding nodes are fed by m4 risers over the array, with
       several vias a joint. layout/ir_drop.py solves each current-carrying
       net from the drawn geometry and the kit's sheet and via resistances,
       and `make layout` fails above 0.5 mV.
     - make layout: worst 0.465 mV (OUTN) at the high-resistance corner,
       tail 0.282 mV, VDD 0.333 mV, VSS 0.295 mV; tests/test_ir_drop.py
       (design notes, section 7.3).
   * - 29
     - Twins of the input array had opposite current directions, segments
       sat at island edges where their twins did not, the array's ends had
       single dummies 2.7 um from the well edge, and the CMFB sense pair,
       top sources and folding sinks were not drawn as matched pairs.
     - moderate
     - Every twin with the same current direction and the same count of
       fingers at island edges, only main fingers or dummies at island
       edges, two dummies and 3.09 um of well at each end, and ABBA with end
       dummies for the sense pair, the top sources and the sinks. The
       arrangement and its checks are in layout/tia_array.py.
     - tests/test_tia_array.py; dacspan and trim on the new layout:
       pedestal_range_mismatch 116.0, 92.3 and 142.8 nA, residual_mismatch
       2.11 nA at tt (design notes, section 7.4).
   * - 30
     - The code-step recovery read 137 to 174 clocks on a full-span step
       while the first window was right within 0.7 counts, because the
       settled range came from two 24-clock windows.
     - serious
     - Recovery is the first clock after RST falls from which the running
       count of ones stays within 2 counts of the density that the settled
       TIA output predicts, with at least 24 clocks of tracking. The bench
       adds 0 to 63 and 63 to 0 at a -75 nA pedestal. A stream stuck at 0
       or 1 reads 56 clocks.
     - codestep_recovery at tt, ss_cold and ff_hot, with the figures of
       the CI run in the README; tests/test_codestep.py (design notes,
       section 8.1).
   * - 31
     - After a full-span code step the TIA was still 0.69 FS off at
       ss_cold, and 0.91 FS with a -75 nA pedestal, when a 4-clock RST fell.
     - moderate
     - hold stays high for 8 clocks after every code change, in the logic,
       the model's schedule and the codestep bench.
     - codestep: the TIA within 0.014 to 0.065 FS of its settled value when
       RST falls on the full-span steps; cal_bench checks the 8 clocks
       (design notes, sections 8.1 and 13.9).
   * - 32
     - The startup row could not fail for a dead bias, because each current
       was divided by the same block's current 500 us later.
     - serious
     - Each ramp's current is divided by that of a forced-start copy of the
       block at the same instant, and each dip's by its own current just
       before the dip, so a core that never starts or stays off reads 0. A
       partial dip to 1.2 V for 20 us is added. The planted fault
       startup_kick_into_sense puts the kick on the wrong node.
     - startup: seven cases at 1.0000 at tt, ss_cold and ff_hot; the fault
       reads 0 at every corner; tests/test_startup.py (design notes,
       section 9.1).

5. Review of the plan beyond the specification
----------------------------------------------

The plan's section on work beyond the specification was read against the
built circuits. Findings 33 to 36 concern the temperature path and
power-down, which are not built yet, so they stand open with the fix that
the plan carries.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The bipolar emitters cannot drive Cs1: the current ratio falls from 8
       to about 5.3 and the reading is 8 to 10 K off after a one-point trim.
     - blocking
     - The temperature mode gets its own sampling capacitors of about 1 pF,
       cross-coupled between the emitters.
     - Open. The temperature path is not built yet.
   * - 34
     - Feedback from VBE overloads the loop, and a plain count of ones in
       4096 clocks resolves only 0.44 K.
     - serious
     - Capacitors sized for 0.6 FS at 1.62 V, and incremental decimation in
       the sequencer.
     - Open. The temperature path is not built yet.
   * - 35
     - The power-down current is set by the VCM divider (9 to 11 uA), the
       running clock and the bias-line leakage multiplied by the mirrors.
     - serious
     - PD opens the divider, gates the clock and clamps every mirror gate.
     - Open. Power-down is not built yet.
   * - 36
     - The start-up kick does not re-arm after power-down, so the bias can
       stay off at tt and ss_cold.
     - serious
     - PD discharges the kick node, and the startup bench adds a PD pulse.
     - Open. Power-down is not built yet. The startup bench and its planted
       fault are ready to take the PD pulse.
   * - 37
     - The margin arithmetic of the plan added to 18.05 pA, not 17.6, and
       the worst of eight seeds lies 0.6 to 0.9 dB below seed 1.
     - serious
     - Target set to 71.0 dB on the worst of eight seeds, held by a project
       goal.
     - The goal on spec.sndr in signoff/isasigma.toml; the crossing
       ss_cold_low_rc, at 70.36 dB, stands in signoff/pending (design
       notes, section 16.5).
   * - 38
     - Integrator 2 sampling and shorting Cd2 while OTA1's chopper swaps
       makes Ci1's charge follow the chopper state.
     - blocking
     - Integrator 2 on a late phase.
     - sndr feedback run, fault integrator2_on_ph1.
