<!-- ======================================================================
     datasheet.md : Isasigma channel datasheet
     ====================================================================== -->

# Isasigma photodiode-to-bitstream channel

## 1. Description and block diagram

Isasigma converts the current of an optical dust sensor's photodiode into a
1-bit stream for a microcontroller, on SKY130 at 1.8 V. A fully differential
transimpedance amplifier (TIA) turns the photodiode current into a voltage,
and a second-order switched-capacitor delta-sigma modulator samples it at
512 kHz. The microcontroller decimates the stream by 128 to a 2 kHz band.

The DC pedestal that the light source throws on the photodiode is cancelled
inside the TIA amplifier. Its lvt input array is made asymmetric by six
binary-weighted pairs of segments, so the amplifier has a programmable input
offset Vos(code). Because the photodiode is open at DC, the feedback network
follows that offset with unity gain, and an offset equal to the pedestal
times both feedback resistors nulls the output. No current is injected at
the input node, so the cancellation adds no shot noise. A calibration
sequencer in SystemVerilog searches the code with the light source on and
the chamber clean.

```
             Rf 200k, Cf 20p
            +-----/\/\-----+
   IINP ----| INP     OUTN |--+--------------+
     PD 50p |   tia_amp    |  Co 50p          | dsm: integ 1 (chopped) -> integ 2 -> comp --> BS
   IINN ----| INN     OUTP |--+--------------+      feedback Cd1 to the rails
            +-----/\/\-----+                     clkgen <-- CLK 512 kHz
   D5..D0 --> offset DAC in the input array        RST --> shorts Ci1 and Ci2
   bias: IBTIA, IBOTA1, IBOTA2, VCM = VDD/2 --> tia, dsm

   BS --> isasigma_cal (SAR search, 1024 clocks a step) --> code, done, ok, hold = RST
```

The first integrator has twice the capacitors of the second in proportion
(Cs1 28.8 pF, Cd1 2.56 pF and Ci1 57.6 pF a side) and a pair of OTAs in
parallel, chopped at half the clock rate between the integrating
capacitors, so their flicker noise lies at 256 kHz, out of the band. The
chopper swaps at the start of ph1. Integrator 2 samples o1 and shorts its
feedback plates only 5 to 9 ns later, once the swap is over, so nothing
that follows the last decision reaches o1 while the swap leaves it
floating, and the charge that integrator 1 gathers does not depend on the
chopper state. The
analog channel is one SPICE subcircuit a block (spice/). The TIA
core tia_amp is drawn (layout/tia_amp.py) and is simulated extracted in
every bench. The calibration sequencer is rtl/isasigma_cal.sv.

## 2. Ports

The analog top cell isasigma (spice/isasigma.spice) has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IINP, IINN | input | photodiode anode and cathode, 50 pF between them |
| CLK | input | modulator clock, 512 kHz |
| RST | input | high shorts both integrating capacitors, driven by the sequencer's hold |
| D0 to D5 | input | offset DAC code, D0 the LSB, driven by the sequencer's code |
| BS | output | bitstream, valid at the rising edge of CLK |

The calibration sequencer isasigma_cal (rtl/isasigma_cal.sv) is clocked by
CLK and has the ports below. rst_n, cal, load and code_in need no timing to
clk (section 6).

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | modulator clock |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released through a synchroniser |
| cal | input | 1 | a rising edge starts a search, through a synchroniser |
| bs | input | 1 | bitstream, sampled at the rising edge |
| code_in | input | 6 | code written by load |
| load | input | 1 | a rising edge writes code_in without a search, through a synchroniser |
| code | output | 6 | DAC code, to D5..D0 |
| done | output | 1 | a search, or the reset and wait after a load, has ended |
| ok | output | 1 | the final residual is within range |
| hold | output | 1 | modulator reset, to RST |

## 3. Operating conditions

The channel is specified and signed off over the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock frequency | | 512 | | kHz |
| Photodiode capacitance | | 50 | | pF |
| Input full scale, differential | | ±200 | | nA |
| Pedestal cancelled by the DAC | ±75 | | | nA |

Every row is judged at the three named corners below, and dBFS refers to the
input full scale of ±200 nA.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

## 4. Electrical characteristics

The table gives every row of the specification and the project's own rows
at the three corners. The source is the model, schematic blocks alone, or
the TIA core extracted from its layout with the schematic feedback network,
modulator and bias block around it (extracted core). A blank cell is a
corner at which the row is not judged.

| Parameter | Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS, 2 kHz band, worst of eight noise seeds (dB) | sndr | ≥ 70 | 72.38 | 73.30 | 71.60 | model |
| SNDR at -6 dBFS, stretch goal that gates nothing (dB) | sndr_stretch | ≥ 74 | 72.38 | 73.30 | 71.60 | model |
| SNDR margin, project goal on the worst corner (dB) | goal on spec.sndr | ≥ 71 | | | 71.60 | model |
| Input noise, 10 Hz to 2 kHz at 85 C, worst of codes 0, 31 and 63 (pA rms) | noise | ≤ 14 | 10.71 | 10.04 | 11.65 | extracted core |
| Pedestal cancelled by the full code span, untrimmed (nA) | pedestal_range | ≥ 75 | 118.3 | 94.3 | 145.7 | extracted core |
| Pedestal range, worst of 30 mismatch samples (nA) | pedestal_range_mismatch | ≥ 75 | 116.0 | 92.3 | 142.8 | extracted core |
| Residual offset at the searched code, worst of five pedestals (nA) | residual | ≤ 6 | 1.80 | 1.47 | 1.70 | extracted core |
| TIA loop phase margin, worst of codes 0, 31 and 63 with and without Cs1 (deg) | tia_pm | ≥ 55 | 78.5 | 81.3 | 74.9 | extracted core |
| Power, whole channel running (mW) | power | ≤ 1.1 at tt | 0.937 | (0.829) | (1.083) | extracted core |
| Density error against the design transfer, typical | function_tt | ≤ 0.02 | 0.0039 | | | extracted core |
| Density error against the design transfer | function | ≤ 0.05 | 0.0039 | 0.0135 | 0.0160 | extracted core |
| Model against transistors, density over 256 clocks at three DC inputs | agreement | ≤ 0.02 | 0.0039 | | | model and extracted core |
| TIA common-mode loop phase margin (deg) | tia_cm_pm | ≥ 45 | 68.0 | 74.2 | 63.9 | extracted core |
| Integrator OTA phase margin in the transfer phase, worse of two (deg) | integrator_pm | ≥ 45 | 98.8 | 103.7 | 93.7 | schematic |
| Integrator common-mode loop phase margin, worse of two (deg) | integrator_cm_pm | ≥ 45 | 87.1 | 77.4 | 86.9 | schematic |
| Bias current after each supply case over a forced-start copy's or its own before a dip, worst of seven cases | startup | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | schematic |
| Calibration logic, bench failures | cal_bench | 0 | 0 | | | RTL against the model |
| Calibration logic, outputs unknown after reset | cal_reset | 0 | 0 | | | RTL |
| Calibration logic, worst setup and hold slack at three Liberty corners (ns) | cal_slack | ≥ 0 | 0.1415 | | | routed sky130hd netlist |
| Calibration logic, routing and DRC violations | cal_violations | 0 | 0 | | | routed sky130hd netlist |
| Recovery after a code change with the reset pulse, worst of seven steps (clocks) | codestep_recovery (project row) | ≤ 32 | 0 | 0 | 0 | extracted core |
| Residual offset, worst of 30 mismatch samples (nA) | residual_mismatch (project row) | ≤ 6 | 2.11 | | | extracted core |

The figures come from the clean-clone CI run that the README names
(`.ci/run`, which runs `make check`). The four rows of the calibration logic
are judged once, because its bench runs the model at every corner as its
own cases and the flow times its own Liberty corners.

Power at ss_cold and ff_hot, in parentheses, is printed and held to no
limit. The density error is the largest difference between the ones density
over 256 clocks and the transfer of section 5 at -100, 0 and +100 nA and
code 32. That transfer takes the nominal Rf of 200 kOhm, so at ss_cold and
ff_hot the error includes the resistor corner as a gain error. The corner
crossings beyond the three corners are given in the Isasigma design notes,
section 10.

The plots of the TIA in sections 5, 8 and 9 (DAC transfer, input noise and
loop gain) were made before integrator 1 was doubled and the core redrawn,
from the runs of commit 97089b8, and have not been redrawn since. They show
the same curves within the changes of the table above (tia_pm by at most
1.5 degrees). The two plots of the model in section 8 (SNDR against level
and the spectrum) come from the model records of the sndr runs of the
Isasigma design notes, section 17.1 (`python3 benches/sndr.py --tables RUN
--levels CSV` and `--spectrum CSV`, as `make model-records` runs them).
They are made by `make datasheet`
(doc/datasheet_plots.py), which runs each bench it plots with `signoff sim
signoff/isasigma.toml BENCH --corner CORNER --samples 0 --out
build/datasheet/BENCH_CORNER -j 1` and reads the model's records written by
`make model-records`.

## 5. Transfer

The ones density of BS follows

    d = 1/2 + (2 Rf I - Vos(code)) / (2 FS)
    FS = (Cd1/Cs1) VDD = 0.0889 VDD

where I is the differential current into IINP, Rf is the feedback resistor
of each side and Vos(code) is the input offset of the DAC. The feedback
capacitors Cd1 switch between the rails, so FS and with it the whole
transfer scale with the supply (ratiometric). A full-scale input of ±200 nA
gives ±80 mV at the TIA output and moves d from 0.25 to 0.75 at tt. The
table gives FS and the current of one count in 1024 clocks at each corner,
with the resistance of the corner's resistor model.

| Corner | VDD | FS | Rf | One count in 1024 clocks |
|---|---|---|---|---|
| tt | 1.80 V | 160 mV | 200 kOhm | 0.78 nA |
| ss_cold | 1.62 V | 144 mV | 221 kOhm | 0.64 nA |
| ff_hot | 1.98 V | 176 mV | 176 kOhm | 0.98 nA |

A pedestal I is nulled at the code whose offset equals 2 Rf I. Vos rises
with the code and follows the logarithm of the width ratio of the two sides
of the input array, so its steps are larger at the ends than at mid-code
(1.67 mV against 1.40 mV at tt). The MSB transition is the exception at
ff_hot, where the step from code 31 to 32 is 0.75 mV against 1.74 mV on
either side, or 2.1 nA at the input. The table gives the end points of the
DAC transfer, referred to the input through the slope 2 Rf of the dacspan
bench's code-0 sweep.

| Corner | Vos at codes 0 and 63 | 2 Rf | Span at the input |
|---|---|---|---|
| tt | ±47.32 mV | 399.9 kOhm | ±118.3 nA |
| ss_cold | ±41.10 mV | 435.8 kOhm | ±94.3 nA |
| ff_hot | ±52.09 mV | 357.6 kOhm | ±145.7 nA |

These figures come from `make datasheet DATASHEET_PLOTS="dac_transfer
input_noise tia_loop"`, which ran the trim and dacspan benches at each
corner.

![Offset DAC transfer referred to the input at tt, ss_cold and ff_hot](plots/dac_transfer.png)

## 6. Calibration sequence and timing

The sequencer isasigma_cal finds the DAC code that nulls the pedestal by a
successive-approximation search on the bitstream. The host must:

1. turn the light source on with the chamber clean, and keep both so until
   the search ends,
2. raise cal and keep it high for at least 2 clock periods,
3. wait for done, polling it no earlier than 4 clock periods (7.8 us) after
   raising cal,
4. read code and ok.

The code stays on D5..D0 after the search. Every code that the sequencer
applies, in a search or by load, is followed by a reset of the modulator and
a wait. The table gives one application, counted in rising edges of clk
from the edge at which code changes (edge 0).

| Phase | Edges | Length |
|---|---|---|
| hold (RST) high | set at edge 0, cleared at edge 8 | 8 clocks |
| wait, bs ignored | bits sampled at edges 9 to 72 | 64 clocks |
| count | bits sampled at edges 73 to 1096 | 1024 clocks |
| final count | bits sampled at edges 73 to 4168 | 4096 clocks |

The decision and the next code fall on the last counting edge, so a search
step takes exactly 1096 clocks and the final count 4168. A trial is kept
when it counts more than 512 ones. After six steps the sequencer holds the
count of either c or c + 1, and a seventh step counts the other. It keeps
the code whose count lies nearer 512, c on a tie. The seventh step is
skipped at c = 63. At zero pedestal codes 31 and 32 tie at tt and ss_cold
(514 and 510 ones), so the tie rule sets the code there. The table gives the
length of a calibration from the edge at which the search starts.

| Search | Applications | Clocks | Time at 512 kHz |
|---|---|---|---|
| seventh step made | 7 steps and the final count | 11,840 | 23.1 ms |
| seventh step skipped (c = 63) | 6 steps and the final count | 10,744 | 21.0 ms |

ok is set when the final count lies within 23 of 2048. The count alone
decides, so a pedestal beyond the span ends at code 0 or 63 with ok clear,
and so does a stream stuck at 0 or 1. The table gives the ok window referred
to the input.

| Corner | ok window |
|---|---|
| tt | ±4.5 nA |
| ss_cold | ±3.7 nA |
| ff_hot | ±5.6 nA |

rst_n, cal, load and code_in come from the host and need no timing to clk.
rst_n asserts asynchronously and is released through a two-flop
synchroniser. cal and load pass two-flop synchronisers, and their rising
edges are detected behind them. In the table below, edge 1 is the first
rising edge of clk after the input changes. A change that falls inside the
setup window of edge 1 may be taken one edge later.

| Event | Response |
|---|---|
| rst_n low | hold rises at once, without a clock edge. code returns to 32, done and ok clear |
| rst_n rises | hold falls at edge 10. code stays 32 and done stays clear |
| rst_n rises with cal high | cal counts as a rising edge, and the search starts at edge 5 with hold still high |
| cal rises | the search starts at edge 3 from the first trial, also while a search runs. done falls at edge 3 |
| load rises | code_in, sampled at edge 2, is applied at edge 3 with hold and wait. Any search is aborted, done and ok clear at edge 3 |
| hold and wait after a load end | done rises at edge 75, 72 clocks after the code is applied. ok stays clear |
| cal and load taken at the same edge | load is obeyed |

done therefore never shows the previous result once the command has been
taken. The host must keep to the timing below.

| Input | Requirement |
|---|---|
| cal | high for at least 2 clock periods. Only its rising edge acts |
| load | high for at least 2 clock periods. Only its rising edge acts |
| code_in | set before load rises and held until 10 ns after load falls |

The precedence of load over cal at the same edge is not checked by the
calibration bench. The bench and the flow are described in the Isasigma
design notes, section 13.

## 7. Start-up and RST

RST shorts both integrating capacitors (Ci1 and Ci2) through low-threshold
transmission gates, so the modulator restarts from zero state when it
falls. hold is high while rst_n is low, so the power-up reset of the host
holds the modulator until the TIA has settled. hold falls after rst_n
rises at the edge that section 6 gives. Without RST, a current present at
power-up overloaded the loop, and the first counting window of the chain
bench at ss_cold read 0.3320 against 0.3611 (Isasigma design notes,
section 8).

rst_n must stay low until the TIA has settled. At ss_cold the TIA output was
within 2 mV of its final value 50 us after the start of a 10 us supply
ramp. The chain bench starts the clock at 12 us and releases RST 24 clocks
later (58.9 us).

The sequencer raises hold for 8 clocks after every code change and then
ignores 64 clocks of the stream (section 6). A full-span code step swings
the TIA output to 2.0 FS while RST is high (0 to 63 with a -75 nA
pedestal at ff_hot), and the output is within 0.065 FS of its final value
when RST falls. The codestep bench runs the whole channel through the code
steps in the table below, each followed by RST for 8 clocks. Recovery is
counted in clocks after RST falls, until the running count of ones stays
within 2 counts of the density that the settled TIA output v predicts,
d = 1/2 + v/(2 FS). A stream stuck at 0 or 1 reads 56 clocks, the whole
step. The limit of 32 clocks keeps the wait of 64 clocks at least twice
the recovery. The table gives the recovery at each corner (`signoff sim
signoff/isasigma.toml codestep --corner CORNER -j 1`, extracted core,
Isasigma design notes, section 8.1).

| Step | Pedestal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 to 32 | 0 | 0 | 0 | 0 |
| 63 to 31 | 0 | 0 | 0 | 0 |
| 31 to 32 | 0 | 0 | 0 | 0 |
| 0 to 63 | -75 nA | 0 | 0 | 0 |
| 63 to 0 | -75 nA | 0 | 0 | 0 |

The bias block starts from every supply case of the startup bench: ramps of
1 us, 100 us and 1 ms, and after a first start a dip to 0 V for 20 us with
10 us edges and a dip to 1.2 V for 20 us with 1 us edges. The current
50 us after each ramp is divided by that of a copy of the block whose start
is forced, and the current 50 us after each dip by its value just before
the dip, so a block that stays off reads 0. Every case read 1.0000 at tt,
ss_cold and ff_hot (`signoff sim signoff/isasigma.toml startup --corner
CORNER -j 1`, Isasigma design notes, section 9.1). The start-up kick
re-arms on a dip, because its node falls with the rail through the drain
junction of its device in the n-well on VDD. The layout of the bias block
must keep that device there.

## 8. Noise

The table gives the noise sources of the channel at each corner, referred to
the input in the 2 kHz band at 85 C. These figures are estimates from .noise
and kT/C, because ngspice has no periodic noise analysis and its devices are
silent in transient. They come from the sndr bench of the CI run that the
README names. The total is the in-band noise of the model run with every
source in place at the worst of eight noise seeds, where SNDR is taken at
-6 dBFS, and quantisation is the same run without noise. OTA1 is chopped at
half the clock rate, as the sndr bench's transistor run of the modulator
shows it, so its flicker noise lies at 256 kHz and its column is its sampled
channel noise, folded into the band. The held-sample column is what remains
of the held TIA sample's spread once its move with the two earlier
decisions is taken out, which the model carries as a change of the feedback
level. The model also carries the charge that integrator 1 gathers in each
chopper state, from the sndr bench's feedback run at reltol 1e-4 (Isasigma
design notes, section 17).

| Corner | TIA (pA) | Aliased TIA (pA) | kT/C of Cs1 and Cd1 (pA) | OTA1 (pA) | Held sample (pA) | Quantisation (pA) | Total (pA) | SNDR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.99 | 2.81 | 6.08 | 6.68 | 1.04 | 7.01 | 17.02 | 72.38 |
| ss_cold | 10.60 | 2.47 | 5.30 | 6.29 | 0.96 | 5.34 | 15.36 | 73.30 |
| ff_hot | 11.56 | 3.45 | 7.21 | 7.63 | 0.90 | 8.90 | 18.63 | 71.60 |

The TIA column is referred to the input through the sampled gain and the
corner's 2 Rf at the null code. In the same runs .noise alone gave 10.63,
9.97 and 11.55 pA, and the noise row of section 4 gives the worst of codes
0, 31 and 63. The input noise density of the TIA at 85 C and code 31 is
0.229 pA/rtHz at 1 kHz at tt and 0.248 pA/rtHz at ff_hot. At ff_hot the
density rises to 0.60 pA/rtHz at 10 Hz.

![Input noise density of the TIA at 85 C, codes 0, 31 and 63, tt and ff_hot](plots/input_noise.png)

![SNDR against input level at tt, ss_cold and ff_hot (model)](plots/sndr_level.png)

![Spectrum of the bitstream at -6 dBFS, tt (model)](plots/output_spectrum.png)

## 9. Stability

The TIA's differential loop crosses over below half the clock frequency at
every corner, which keeps its noise aliased from multiples of 512 kHz low.
The table gives the crossover and phase margin at code 31 with Cs1 attached,
from the tia_loop runs of `make datasheet DATASHEET_PLOTS="dac_transfer
input_noise tia_loop"`.

| Corner | Crossover | Phase margin |
|---|---|---|
| tt | 159.4 kHz | 79.7 deg |
| ss_cold | 172.5 kHz | 82.1 deg |
| ff_hot | 152.7 kHz | 76.5 deg |

The worst margins over codes and Cs1 load, and those of the common-mode
loops and the integrator OTAs, are given in section 4.

![TIA differential loop gain, code 31, Cs1 attached, at tt, ss_cold and ff_hot](plots/tia_loop.png)

## 10. Layout

The TIA core tia_amp is drawn by layout/tia_amp.py and measures 490 um by
312 um, of which the four MIM capacitors take 11.4 %. Every port is labelled
on its m4 trunk at the left edge. The input array and all twelve DAC
segments form one row of fingers mirrored about its axis, with the odd
fingers drawn as twins the same way round at the axis, two dummies at each
end and 3 um of well beyond them. The CMFB sense pair, the folding sinks
and both pairs of top sources are drawn ABBA with end dummies. The tail and
the folding nodes are fed from the array axis on m4, and every tap strip
carries m1 tied to its rail at both ends. The static IR drop of every
current-carrying net is at most 0.47 mV at the high-resistance metal corner,
as `make layout` prints it. The extracted core holds 192 devices against
the schematic's 109, because the large devices are drawn in several fingers
and the matched ones have dummies. Its sign-off configuration
(signoff/tia_amp.toml) found it DRC clean in the kit's KLayout deck and in
Magic's full rules, with an LVS match. The Isasigma design notes, section
7, give the layout, its IR drops and its extracted figures. The picture is
made by `make layout-png`.

![Layout of the TIA core tia_amp](tia_amp_layout.png)

The calibration logic goes through the stock ORFS flow on sky130hd, timed
with a 5 % derate at three Liberty corners: ss_n40C_1v60 and ff_100C_1v95,
which are the kit's nearest to the channel's ss_cold and ff_hot but not the
same, and ff_n40C_1v95, where hold is worst. The table gives the result
of `signoff sim signoff/isasigma.toml cal_flow --corner tt -j 1`.

| Figure | Value |
|---|---|
| Standard cells | 724 |
| Area of the standard cells | 5610.4 um2 |
| Worst slack of setup, hold and removal at the three corners | 0.1415 ns (removal, fast_cold corner) |
| Worst setup slack | 1550.2 ns (slow corner) |
| Routing DRC and antenna violations | 0 |
