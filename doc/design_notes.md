<!-- ======================================================================
     design_notes.md : design failures met, with cause and fix
     ====================================================================== -->

# Isasigma design notes

## 1. Input unit at the slow corner

One pfet_01v8_lvt input unit (W = 4 um, L = 1 um, source at VDD, drain at
0.4 V) was swept in DC before the TIA was sized (bench unit_sweep,
`signoff sim signoff/isasigma.toml unit_sweep --corner ss_cold`). The table
gives its source-gate voltage at four drain currents.

| Drain current | ss_cold (1.62 V, -40 C) | tt (1.8 V, 27 C) | ff_hot (1.98 V, 85 C) |
|---|---|---|---|
| 100 nA | 0.583 V | 0.352 V | 0.147 V |
| 300 nA | 0.640 V | 0.417 V | 0.218 V |
| 1 uA   | 0.710 V | 0.499 V | 0.309 V |
| 3 uA   | 0.789 V | 0.594 V | 0.416 V |

At ss_cold the input common mode is VCM = 0.81 V, so a unit run at 1 uA
leaves only 0.1 V for the tail source. The failure was the plan's estimate
of 0.55 V, which holds only deep in weak inversion. The fix is to run the
input array at 25 to 100 nA per um of width, which leaves 0.15 V to 0.23 V
for the tail.

## 2. Bias block

The reference sets its current by the gate-source voltage of a wide
low-threshold NMOS across a 196 kOhm res_high_po resistor. Two failures were
met on the first cuts (bench startup and DC runs of the block).

| Failure | Cause | Fix |
|---|---|---|
| The follower of the reference had 2 mV across it at ss_cold | A standard-threshold sensing device (0.70 V), mirrors at W/L = 2 and a 0.31 V cascode drop took the whole 1.62 V | Low-threshold sensing device, mirrors at W/L = 8, cascode drop of 0.14 V |
| Start-up ratio of 16.9 at ss_cold (87 uA at 50 us) | The start-up NMOS pulled the mirror gate low and, through the cascode resistor, the follower's drain too, so the device meant to end the start-up never turned on until leakage released it | The start-up feeds the loop node from a PMOS instead |

The output currents move by less than 4 % across the three locked corners,
because the threshold and the resistor rise together at ss_cold and fall
together at ff_hot. Off the locked corners the spread is larger: ff at
-40 C and 1.98 V gave +26 % and ss at 85 C and 1.62 V gave -18 % in DC
temperature sweeps of the block. Section 10 gives the crossing runs, where
the spread is wider still.

## 3. TIA amplifier and offset DAC

The input array has W0 = 52 Wu on each side with Wu = 14 um and L = 1 um,
and the six segment pairs of 1 to 32 Wu are one kit device each. The table
lists the failures met while sizing it, from the benches dacspan, tia_loop
and noise and from DC operating points of the block.

| Failure | Cause | Fix |
|---|---|---|
| Span of 83 mV with W0 = 22 Wu | The lvt device's slope factor is about 2.3 at 25 to 100 nA/um, not the 1.3 that the plan assumed | W0 = 52 Wu, which gives +-47.3 mV at tt |
| Top current sources in triode at tt, dead at ss_cold | Standard pfet_01v8 top sources and cascodes, with a threshold near 1 V | Top side in pfet_01v8_lvt |
| Output common mode at 0.41 V | A first CMFB with an nfet_01v8_lvt pair on output sense resistors had no headroom at VCM = 0.81 V, and its resistors cut the DC gain to about 40 dB | Low-threshold PMOS pair sensing the inputs against VCM |
| Common-mode margin of 35 deg with Cs1 off and 55 deg with it on | The common-mode loop crossed at 21 MHz, and Cs1 moved the weak VCM node | 10 pF MIM on each output, VCM filtered (1 MOhm, 5 pF) before the reference device |
| Output common-mode error of -116 mV at ss_cold | 8 uA of CMFB range against mirror errors, mostly from the tail's 0.2 V headroom | Tail L = 4 um and 20 uA of CMFB authority, error now -21 to +38 mV |
| About 4.5 nA of leakage into the input at 85 C, adding about 4 pA of noise | The off lvt pfet of each gate switch (W = 1 um, L = 0.5 um) | W = 0.42 um, L = 2 um, beside a wide, short lvt nfet |
| A 3-minute dacspan sweep | Once the first point of a DC sweep needed gmin stepping, every later point did | A .nodeset at VDD/2 on the TIA inputs and outputs in every deck |

The cold span is wider than the plan's estimate. At ss_cold the code-63 null
lies at 94.2 nA, against 75 nA needed.

The DAC fault of the project (tests/faults/dac_msb_swapped.patch) first
swapped the drains of the MSB segment pair in the schematic, and a dacspan
run of the patched copy at tt gave a reach of -3.0 nA. Once the channel
simulated the extracted core, a schematic patch no longer reached the
simulation, so the fault now takes the MSB gates from the other side's
switch in the schematic and in the layout script alike. LVS still matches,
and a dacspan run of the patched copy with the extracted core gave a reach
of -2.93 nA at tt.

## 4. Modulator

Integrator 1 has Cs1 = 14.4 pF, Cd1 = 1.28 pF and Ci1 = 28.8 pF a side,
integrator 2 has Cs2 = 2 pF, Cd2 = 0.178 pF and Ci2 = 4 pF, so both loop
gains are 1/2. The failures below were met with the benches dsm_dc and
integ_loop and with short transients of the block.

| Failure | Cause | Fix |
|---|---|---|
| OTA output common mode drifted by about 0.5 V in every ph1 | One CMFB sense bank, connected in ph2 only, could not hold a lightly loaded output against switch charge injection | Two sense banks that take turns, so the common mode is sensed in both phases |
| OTA input common mode settled near 0.05 V over some 25 clocks | Shorting the Cs1 input plates together in ph2 left the input common mode restored only through Cd1 | The input plates return to VCM in ph2 |
| CMFB margin of 17 deg at tt and -2 deg at ss_cold in ph1 | Light loads in the sampling phase | 2 pF MIM on each OTA output, and part of each sink under CMFB control |
| First count 0.014 off at ss_cold, outputs low for about 45 clocks | With a quarter of the sink under CMFB control, a high input common mode starved the tail and the fixed sinks held the outputs low | Three quarters of the sink under CMFB control, the fixed quarter below the top source current |
| Input gain 9 % low at 80 mV at ss_cold | A 1 um lvt transmission gate is about 23 kOhm at 0.81 V at ss_cold | 6/8 um sampling and transfer switches on integrator 1 |
| About 12 mV of comparator hysteresis | An SR latch driven straight from the dynamic latch loaded it by its stored state | Inverter buffers ahead of a NOR latch |
| 54 of 118 random decisions wrong at ff_hot | A 2 um latch tail fired before the inputs had acted | A weak tail (W = 0.42 um, L = 1 um) |
| 4 to 9 % input-gain loss or an offset in transients at ss_cold | Plain trapezoidal integration rang on the switch time constants and left the sampled plates up to 13 mV off | `.options xmu=0.2` in the modulator benches, which matched a Gear run to 0.2 mV |

The CMFB of the OTA sits inside the cell, so the integ_loop bench rebuilds
one sense bank on the load side of the probe and holds the OTA's own phase
inputs low. Its DC point comes from very large inductors in the bench.
The dsm_dc bench took 5 to 6 minutes a corner on a loaded machine.

## 5. Whole channel

The bench chain runs the whole channel from a 10 us supply ramp at code 32
with inputs of -100, 0 and +100 nA, 32 settling and 256 counted clocks each.

| Failure | Cause | Fix |
|---|---|---|
| At ss_cold the first window read a density of 0.465 against 0.361 (error 0.104) | The tail gate filter of the TIA (1 MOhm against some 60 pF of tail gate) kept the tail off for about 100 us after the ramp. The TIA outputs sat at ground, so the sampling capacitors pulled VCM down through its 50 kOhm source, which held the outputs down in turn | Filter resistor cut to about 46 kOhm. The outputs now settle 30 us after the ramp, and the noise bench moved by less than 0.1 pA |
| Two minutes for 100 us of channel time at first, about 40 minutes for the whole run | A print step of 10 ns also capped the internal time step at 10 ns | Print step of 100 ns. A relaxed reltol of 3e-3 was tried beside the default 1e-3 at tt, and the two runs took about the same time and gave densities one count (0.0039) apart at each input, so the default was kept |

Run times of the chain bench on one core, with other runs beside it on the
same machine, were 8 min 56 s and 11 min 36 s at tt, 13 min 8 s at ss_cold
and 10 min 23 s at ff_hot with reltol = 3e-3, and 11 min 59 s at tt with the
default reltol (`signoff sim signoff/isasigma.toml chain --corner CORNER
-j 1`). That is at or above the ten-minute budget of the plan. With the
extracted core and RST (section 8) the same command took 12 min 36 s at tt,
12 min 58 s at ss_cold and 11 min 21 s at ff_hot, on a machine running
about eight other simulations. In the clean-clone CI run (`.ci/run`, 8
cores) it took 12 min 12 s at tt, 12 min 35 s at ss_cold and 11 min 58 s at
ff_hot, and the codestep bench 5 min 20 s to 5 min 42 s.

## 6. Benches

The failures below were in the benches, not in the circuit.

| Failure | Cause | Fix |
|---|---|---|
| unit_sweep gave no value at ff_hot | The gate was swept down from 1.8 V while the source sat at 1.98 V, so the device already carried more than 100 nA at the first point | The sweep source sits between source and gate and runs from 0 V |
| The trim bench took over ten minutes at tt | Its null sweeps used 0.05 nA steps over +-40 nA, and every point stepped gmin | Steps of 0.25 nA over +-15 nA around each pedestal, which the linear null interpolation resolves, and the mid-rail .nodeset of the other TIA benches |
| The trim bench held its own copy of the TIA fixture, with another VCM divider | The bench was written before the shared fixture existed | noise, dacspan and trim include benches/tia_fixture.sp. Their figures at tt were unchanged (118.26 nA, 10.62 to 10.71 pA, 1.869 nA) |

## 7. Drawn TIA core

The core tia_amp is drawn by layout/tia_amp.py, a klayout.db script that
writes build/gds/tia_amp.gds (`make layout`). Every device is drawn from the
kit's GDS layers, because the kit's KLayout device generators cover neither
the lvt devices nor res_high_po. The cell is 483 um by 236 um, most of it in
the four MIM capacitors, and every port is labelled on its m3 trunk at the
left edge. The picture doc/tia_amp_layout.png is drawn from that GDS by
layout/tia_amp_png.py (`make layout-png`).

The cell is built in horizontal bands: the tails with the filter resistors,
the input array with the four MIM capacitors, the CMFB pair, the folded
cascode with its bias, and the segment switches with the code inverters. The
main devices and all twelve segments form one row of 56 um fingers under one
n-well, tied to the tail by six tap columns. The two halves of the row mirror
each other about the array axis, so every device with an even number of
fingers has its centroid on the axis. The single-finger segments (14, 28 and
56 um) sit next to the axis in mirrored pairs, the odd fingers of the main
devices leave their centroids 0.78 um either side of it, and one shorted
dummy closes each end. The CMFB sense pair and its reference lie across the
array, centred on its axis. The folding sinks are interdigitated ABBAABBA.

The extracted core holds 170 devices against the schematic's 109, as the
table below lists.

| Devices | Schematic | Extracted | Reason |
|---|---|---|---|
| input array | 14 | 62 | 56 um fingers, the 14 um and 28 um segments one finger each, two dummies |
| tails | 2 | 4 | 420 um fingers |
| CMFB reference | 1 | 2 | 93 um fingers, as wide as the sense pair |
| folding sinks | 2 | 8 | 14.4 um fingers, see below |
| VCM and tail filter resistors | 2 | 6 | 250 um and 25 um pieces in series |
| all others | 88 | 88 | one finger each |

The figures below come from `signoff run signoff/tia_amp.toml`, which ended
SIGNOFF PASS (DRC clean in the kit's KLayout deck and in Magic's full rules,
LVS match, capacitance extraction, and the layout fault caught by LVS). The
schematic figures come from `signoff sim signoff/tia_amp.toml BENCH --corner
CORNER --schematic`, with the estimated wire loads removed and the junction
areas of the drawn fingers.

| Figure | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise at 85 C, worst of codes 0, 31, 63 (pA) | schematic | 10.708 | 10.040 | 11.648 |
| | extracted | 10.707 | 10.038 | 11.648 |
| tia_pm (deg) | schematic | 79.77 | 82.20 | 76.54 |
| | extracted | 79.65 | 82.05 | 76.38 |
| tia_cm_pm (deg) | schematic | 68.78 | 75.26 | 64.55 |
| | extracted | 68.29 | 74.55 | 64.07 |

Each folding node carries about 306 fF of wiring capacitance, against the
20 fF that the schematic estimated. About half of it couples to the tail
through the long strips of the array, and about 40 fF to the input on the
same side. It lowers tia_pm by 0.12 to 0.16 degrees and the common-mode
margin by 0.5 to 0.7 degrees, and leaves the noise unchanged.

| Failure | Cause | Fix |
|---|---|---|
| Contacts of the wrong width and spacing in the first DRC run | Cut arrays centred on a 2.5 nm origin rounded their two edges differently | The origin of every array is snapped to the 5 nm grid |
| li enclosing end contacts by less than 0.08 um, tap contacts within 0.12 um of the tap end, filter resistors' RPM 0.3 um apart | Strips drawn to the contact pitch only | li runs 0.08 um past the end contacts, tap contacts stop 0.12 um short, resistors 1 um apart |
| Diffusion beyond 14.9 um of a substrate tap in Magic's full DRC | Sinks first planned as 28.75 um fingers between two tap strips | Sinks drawn as 14.375 um fingers, four more devices |
| LVS refused the schematic | The estimated wire loads are ideal capacitors | Removed once the layout was drawn |

The layout fault (tests/faults/segment_drain_on_other_fold.patch) straps the
drain of the 28 um segment on the INP side to the wrong folding node, and LVS
catches it.

## 8. Modulator reset and code steps

RST shorts Ci1 and Ci2 on both sides through transmission gates of
low-threshold devices, because the integrator nodes sit near VCM (0.81 V at
ss_cold). The gates were first sized for 3 kOhm by hand, but DC operating
points at ss_cold gave 15 kOhm and 46 kOhm, so about 10 % of the last charge
transfer would have stayed on Ci1 when RST fell. Both gates were doubled, to
about 7.7 kOhm on Ci1 (0.22 us) and 23 kOhm on Ci2 (0.09 us). RST falls 5 ns
after a rising clock edge, early in ph1. The off gates leak about 1.6 pA at
85 C.

In the chain bench RST rises with the supply and falls 24 clocks after the
clock starts (58.9 us), and 32 clocks of settling precede the first window.
An inner-node run at ss_cold showed the TIA output within 2 mV of its final
value from 50 us. Before RST, the first window at ss_cold read 0.3320
against 0.3611. The table gives the windows with RST from `signoff sim
signoff/isasigma.toml chain --corner CORNER -j 1`, all on the extracted core.
The last column uses the resistance of a replica res_high_po in the bench,
of the feedback resistor's geometry.

| Corner | Rf (replica) | Input | Measured | Design | Explained by Rf |
|---|---|---|---|---|---|
| tt | 201.21 kOhm | -100 nA | 0.3750 | 0.3750 | 0.3742 |
| | | 0 | 0.4961 | 0.5000 | 0.5000 |
| | | +100 nA | 0.6250 | 0.6250 | 0.6258 |
| ss_cold | 219.05 kOhm | -100 nA | 0.3477 | 0.3611 | 0.3479 |
| | | 0 | 0.5000 | 0.5000 | 0.5000 |
| | | +100 nA | 0.6445 | 0.6389 | 0.6521 |
| ff_hot | 180.12 kOhm | -100 nA | 0.3945 | 0.3864 | 0.3977 |
| | | 0 | 0.4961 | 0.5000 | 0.5000 |
| | | +100 nA | 0.6016 | 0.6136 | 0.6023 |

Every window lies within one count in 256 (0.0039) of the density that Rf
explains, except +100 nA at ss_cold, two counts below it. A copy of the
ss_cold run with the TIA outputs saved read them at the end of each ph1 as
-44.06 mV, -0.69 mV and +42.68 mV against 2 Rf I of -43.81 mV, 0 and
+43.81 mV. The -0.69 mV is the DAC's own offset at code 32, which the design
transfer leaves out, and the sampled gain is 1.0 % low. These predict 0.3470,
0.4976 and 0.6482, and the modulator converted each within one count. The
rest is the resolution of a 256-clock window, whose count depends on the
integrator state at its edges.

VCM dips by 20 to 25 mV for about 20 ns at the start of each phase, when Cs1
and the CMFB sense banks connect to it, and is back within 0.5 mV some 50 ns
later, long before either sampling edge. The chain bench prints the
peak-to-peak swing in the counting windows as vcm_ripple_mv (23.8 mV at tt,
46.9 mV at ss_cold and 27.8 mV at ff_hot in the runs above). A copy of the
ss_cold run with 200 pF more on VCM cut the swing to 5.0 mV and moved no
density or power figure in the fourth digit, so VCM is not stiffened. The
figure itself moves with the time grid, between 39 and 50 mV at ss_cold in
runs that differed only in their saved nodes.

The codestep bench runs the whole channel at zero input current, where codes
31 and 32 both null within half an LSB. The code inputs come from PWL
sources with 1 ns edges through 1 kOhm, 5 ns after a rising clock edge, in
the sequence 0, 32, 63, 31, 32, 0 and 32. Every change but the last is
followed by a reset pulse of 4 clocks. Integrator 2's differential output is
read once a clock, at 0.45 of the period after each rising edge. Its steady
range at a code joins every settled 24-clock window at that code, widened by
10 % of its span on each side, and the recovery is the number of clocks from
the change until the reading stays inside it. A clock still in reset never
counts as recovered, so 4 means recovered as soon as RST falls.

| Corner | 0 to 32 | 63 to 31 | 31 to 32 | 0 to 32 without reset | Run time |
|---|---|---|---|---|---|
| tt | 4 | 4 | 4 | 0 | 5 min 22 s |
| ss_cold | 4 | 4 | 4 | 0 | 5 min 47 s |
| ff_hot | 4 | 4 | 4 | 0 | 5 min 18 s |

The step without reset does not overload, because the TIA peaks at -110 mV
(0.76 FS) at ss_cold for the 41 mV offset step, well short of the ideal six
times, since its loop bandwidth and Co slow the edge. No downward or
full-span step was run without reset. The run time is above the plan's
3 minutes (3 min 17 s at tt with the schematic core).

| Failure | Cause | Fix |
|---|---|---|
| The step without reset read 90 clocks at ff_hot while integrator 2 never passed 110 mV | The steady range came from one 24-clock window. A second-order loop at a DC input idles in patterns that depend on its past | The steady range joins every settled window at the same code |
| Windows moved by one count between otherwise equal runs | ngspice's thread setting changes the time steps | `set num_threads=1` in chain and codestep |

## 9. Bias start-up after a dip

The startup bench runs four copies of the bias block with their consumer
loads, each from its own supply through 10 Ohm: ramps of 1 us, 100 us and
1 ms, and a supply that falls to 0 V in 10 us, stays there for 20 us and
rises again in 10 us, after a first start. The 10 us edges are those of a
regulator whose output capacitance is drained by its load and recharged at
its current limit. `signoff sim signoff/isasigma.toml startup --corner
CORNER -j 1` gave every ratio as 1.00 at tt, ss_cold and ff_hot.

The plan expected that a kick node already charged could leave the core off
after a brown-out. A copy of the deck with the kick node, the loop node and
the mirror gate saved showed why it does not. The kick node is the drain of
xmd, a p+ diffusion in the n-well on VDD, so it falls with the rail through
that junction (0.14 V at tt, 0.33 V at ss_cold, 0.01 V at ff_hot at the end
of the dip) and the kick re-arms. On the 1 ms ramp xmd stays off until the
mirror conducts, so the kick is not spent early. At ss_cold the core starts
between 0.49 V and 0.65 V of supply. A comment in spice/bias.spice says
that the layout must keep xmd in the n-well on VDD.

Copies of the deck checked the margin further: dips with fall times of 1,
10 and 100 us and rise times up to 1 ms, and partial dips to 0.2 to 0.8 V,
all gave ratios of 1. With xms removed, the ratios read 2.46 and 2.42 at
ss_cold, so the bench catches a missing start-up there. At ff_hot the core
started on leakage alone, so it would not.

## 10. Corner crossings

The crossings run the shortest bench of each block once, outside CI, from
benches/crossings.toml with `make crossings`. That configuration includes
the locked limits file, so every figure is held to the specification's rows,
and adds the six corners below. Its library and benches follow those of the
channel's configuration.

| Corner | Process | VDD | Temperature | Resistors and capacitors | Crossing |
|---|---|---|---|---|---|
| ss_cold_typical_rc | ss | 1.62 V | -40 C | typical | slow and cold, typical passives |
| ff_hot_low_supply  | ff | 1.62 V | 85 C  | low     | fast and hot at low supply |
| ss_cold_low_rc     | ss | 1.62 V | -40 C | low     | passives against transistors |
| ff_hot_high_rc     | ff | 1.98 V | 85 C  | high    | passives against transistors |
| ff_cold            | ff | 1.98 V | -40 C | low     | bias current +26 % in DC sweeps |
| ss_hot             | ss | 1.62 V | 85 C  | high    | bias current -18 % in DC sweeps |

The figures below come from one run of `make crossings CROSSINGS_JOBS=2`,
made before the drawn core was in the tree, so the TIA figures are on the
schematic (section 7 gives the extracted core's shift at the locked corners,
0.2 deg or less). Every row was met.

| Bench | Figure | Limit | ss_cold_typical_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ff_cold | ss_hot |
|---|---|---|---|---|---|---|---|---|
| dacspan | pedestal_range (nA) | at least 75 | 107.31 | 144.71 | 126.02 | 109.28 | 124.57 | 107.97 |
| dacspan | worst of 30 mismatch samples (nA) | at least 75 | 105.46 | 142.89 | 123.85 | 107.94 | 122.64 | 106.49 |
| trim | residual (nA) | at most 6 | 1.811 | 1.220 | 2.126 | 0.606 | 1.886 | 1.775 |
| noise | worst of codes 0, 31, 63 (pA) | at most 14 | 10.83 | 11.64 | 11.91 | 9.84 | 11.65 | 10.04 |
| tia_loop | tia_pm (deg) | at least 55 | 80.14 | 76.53 | 77.25 | 81.70 | 77.96 | 81.72 |
| tia_loop | tia_cm_pm (deg) | at least 45 | 74.61 | 65.00 | 73.14 | 68.49 | 66.92 | 70.61 |
| integ_loop | integrator_pm (deg) | at least 45 | 102.81 | 99.36 | 102.35 | 95.65 | 94.74 | 110.94 |
| integ_loop | integrator_cm_pm (deg) | at least 45 | 73.96 | 89.10 | 73.50 | 89.13 | 88.39 | 89.01 |
| startup | all four ratios | 0.95 to 1.05 | 1 | 1 | 1 | 1 | 1 | 1 |
| startup | IBTIA (uA), no row | | 5.927 | 4.957 | 7.045 | 3.627 | 6.317 | 4.094 |
| dsm_dc | density error at -40, 0, +40 mV, no row | | 0.0022, 0.0039, 0.0022 | 0.0018, 0, 0.0018 | 0.0018, 0, 0.0018 | 0.0003, 0, 0.0003 | 0.0003, 0, 0.0036 | 0.0022, 0, 0.0022 |

Once the core was drawn, the TIA benches were run again at every crossing
on the extracted core, on nominal devices only (`signoff sim
benches/crossings.toml dacspan tia_loop noise trim --corner CORNER --samples
0 -j 1`). Every row was met, and the table gives the figures.

| Bench | Figure | ss_cold_typical_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ff_cold | ss_hot |
|---|---|---|---|---|---|---|---|
| dacspan | pedestal_range (nA) | 107.44 | 144.71 | 126.18 | 109.28 | 124.58 | 108.08 |
| trim | residual (nA) | 1.678 | 1.211 | 1.970 | 0.604 | 1.877 | 1.661 |
| noise | worst of codes 0, 31, 63 (pA) | 10.83 | 11.64 | 11.91 | 9.84 | 11.65 | 10.04 |
| tia_loop | tia_pm (deg) | 79.99 | 76.41 | 77.08 | 81.62 | 77.82 | 81.58 |
| tia_loop | tia_cm_pm (deg) | 73.29 | 64.00 | 71.92 | 67.18 | 66.53 | 69.89 |

The crossings that come nearest a limit lie close to the locked corners. The
highest noise, 11.91 pA at ss_cold_low_rc, is 0.26 pA above ff_hot, and the
lowest TIA margins at ff_hot_low_supply are within 0.3 deg of ff_hot's.

The bias current spreads further where passives cross transistors than in
the DC sweeps, from 3.63 uA at ff_hot_high_rc (-27 %) to 7.05 uA at
ss_cold_low_rc (+41 %), because the threshold and the poly resistor no
longer move together. The block benches feed fixed bias currents, so the TIA
and integrator benches were run again in a copy of the tree with each bias
source scaled by the bias block's own current at that corner. Every row was
still met (lowest tia_pm 76.50 deg, lowest tia_cm_pm 64.28 deg, highest noise
11.74 pA, lowest integrator_cm_pm 66.68 deg, lowest reach 106.28 nA). dsm_dc
at the two extremes of bias current stayed within one count.

The whole channel, where the bias block itself feeds the TIA and both OTAs,
was then run at those two extremes with the extracted core (`signoff sim
benches/crossings.toml chain --corner CORNER -j 1`). Every window lies within
one count of the density that the corner's own Rf explains.

| Corner | Rf (replica) | density_err | against own Rf | vcm_ripple_mv | Power |
|---|---|---|---|---|---|
| ss_cold_low_rc | 164.0 kOhm | 0.0256 | 0.0039 | 62.0 | 0.861 mW |
| ff_hot_high_rc | 240.6 kOhm | 0.0192 | 0.0039 | 29.1 | 0.602 mW |

The function row (0.05) holds at both. Its typical twin (0.02) does not hold
at ss_cold_low_rc, but that row is for the typical corner only, and the
whole error is the resistor corner's.

## 11. Mismatch of the drawn core

The residual row is judged on nominal devices, so the project row
residual_mismatch runs the trim search on 30 mismatch draws at tt. With the
extracted core, `signoff sim signoff/isasigma.toml dacspan trim --corner tt`
gave residuals from 1.105 nA to 2.371 nA (worst sample 18, limit 6 nA) and
reaches from 116.06 nA to 119.13 nA. The midpoint of the two nulls of each
sample gives the random input offset, whose sigma was 0.365 mV (0.912 nA
times 400 kOhm), against the 0.6 mV of the plan. The schematic gave 0.357 mV
and a worst residual of 2.383 nA. The clean-clone CI run gave the same worst
residual (2.371 nA, sample 18), and the worst reach of its mismatch runs was
92.23 nA at ss_cold.

| Failure | Cause | Fix |
|---|---|---|
| Some dacspan samples of the extracted core took 4 minutes against 8 s | On about one draw in six, every point of a DC sweep fell back to gmin stepping from a converged neighbour. A 1 TOhm shunt on every node helped some draws and not others, and was not kept | dacspan steps 5 nA over the same range, and trim's null sweeps 1 nA, so a slow draw costs about 50 s |
