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
the lvt devices nor res_high_po. The arrangement of the input array lives in
layout/tia_array.py, and the IR model of the wiring in layout/ir_drop.py.
The picture doc/tia_amp_layout.png is drawn from the GDS by
layout/tia_amp_png.py (`make layout-png`).

The cell measures 489.7 um by 311.9 um (152,734 um2, the figure of
`signoff run signoff/tia_amp.toml`). The first drawn core measured 483 um by
236 um, and its MIM capacitors took 15.1 % of it, not most of it as these
notes once said. The table below gives the shares of the present cell,
measured on the drawn shapes.

| Part | Area (um2) | Share |
|---|---|---|
| Four MIM capacitors (capm) | 17,342 | 11.4 % |
| Trunk field left of x = 0 | 20,305 | 13.3 % |
| Tails, tail reference and CMFB tail (n-well) | 10,046 | 6.6 % |
| Input array (n-well) | 5,714 | 3.7 % |
| Whole cell | 152,734 | 100 % |

### 7.1 Floorplan and routing

The cell is built in bands, from the bottom: the filter resistors, the tail
reference, the CMFB tail and the two tails as rows turned by 90 degrees; the
input array with the four MIM capacitors beside it; the CMFB sense row, also
turned and centred on the array axis; the folding sinks with the cascodes,
the bias mirrors and the CMFB loads; and the top sources with their bias,
the segment gate switches and the code inverters. The sinks' island is
centred on the array axis too.

Each terminal of a band leaves on an m2 stub to an m3 track in the channel
below or above it. A source or drain strip carries its stub over its whole
length, with via1 cuts along the strip, so the strip's m1 has m2 beside it.
Stubs are as wide as the net asks and the neighbouring stubs allow, and
every stub lands on its track with an array of via2 cuts. Each net has one
m4 trunk left of x = 0, joined to its tracks by via3 arrays, and every port
is labelled on its trunk. The tail and the two folding nodes have no trunk.
They are joined by m4 risers over the cell instead, so their current never
travels to the left edge.

### 7.2 Taps

Every substrate and well tap strip carries m1 along its whole length with a
contact at every licon, and each end of the strip has its own stub to the
body track of the channel, so the strip is tied to its rail at both ends.
The n-well tap columns of the input array run the full 56 um height with
m1 and contacts along them, are tied to the tail tracks above and below the
array, and share m1 with the tail strip beside them. In the turned rows each
tap column shares m1 with the source strip beside it over its whole length,
and that strip carries the m2 and m3 strap of its net. No tap is joined to
its rail by li alone.

### 7.3 Wiring and IR drops

The wires that carry bias current are sized for it. The table below lists
the widths.

| Net | Current at tt | Wiring |
|---|---|---|
| tail | 105.1 uA | m2, m3 and m4 straps 2.8 um wide along both drain strips of the tails; one m4 riser 4 um wide at the array axis to the 3 um tail tracks above and below the array |
| fold_p, fold_n | 75.4 uA each | 2 um tracks; two m4 risers 3 um wide per node, at 1 and 3 sink pitches (16.29 um) either side of the axis, each on a drain strip of the sinks |
| top_p, top_n | 22.8 uA each | 1 um tracks between the top sources and the cascodes |
| OUTP, OUTN | 22.8 uA each | 2 um tracks, 2 um trunks |
| VDD | 189 uA | 4 um trunk, 3 um tracks, m2 and m3 straps 2.8 um wide along every source strip of the tails, continued to the trunk |
| VSS | 194 uA | 4 um trunk, 6 um track over the sinks' sources |

The IR drop of each net is computed by layout/ir_drop.py from the drawn
wiring. While the script draws, it records every strip with its m1 and m2,
every stub, track, trunk, riser and strap with its width and length, and the
number of cuts in every joint. From these it builds a resistor network for
each net: strips in pieces of at most 5 um and straps in pieces of at most
10 um, each carrying its share of the current of the fingers beside it.
Sheet resistances come from the extract section of the kit's Magic tech
file (sky130A.tech, typical and high-resistance variants), for example m1
and m2 0.125 and 0.145 ohm/sq, m3 and m4 0.047 and 0.056 ohm/sq, via2 3.41
and 8 ohm a cut. Drain currents per um of width come from an operating
point of the schematic at tt and 27 C, and the two halves of the input
array each carry 52.55 uA over the devices that the code turns on. VDD and
VSS are referred to their labels, which sit at the middle source strip of
the tails and on the sinks' source track. The drop of a net is the largest
difference of potential within it, the worst of codes 0, 31 and 63.
`make layout` prints the table below and fails if any drop exceeds 0.5 mV
at the high-resistance corner.

| Net | Typical (mV) | High-resistance corner (mV) | Worst code |
|---|---|---|---|
| tail | 0.231 | 0.282 | 63 |
| fold_n | 0.150 | 0.189 | 63 |
| fold_p | 0.131 | 0.167 | 63 |
| top_p | 0.110 | 0.157 | 0 |
| top_n | 0.170 | 0.246 | 0 |
| OUTP | 0.353 | 0.441 | 0 |
| OUTN | 0.373 | 0.465 | 0 |
| VDD | 0.276 | 0.333 | 0 |
| VSS | 0.243 | 0.295 | 0 |

As a check, the core was extracted once with Magic's wire resistance
(parasitics = "rc" in a copy of signoff/tia_amp.toml) and an operating point
of that netlist in the noise bench's fixture was run at tt, codes 0 and 63.
The spread of potential among Magic's wire nodes was 0.17 mV on the tail,
0.04 to 0.07 mV on the folding nodes, 0.01 and 0.16 mV on top_p and top_n,
0.24 mV on VDD and 0.19 mV on VSS, each below the figure of the table.
Magic also puts resistance between its wire nodes and the device terminals
through the contacts and the diffusion, which the device models already
hold, so those terminals were left out of the comparison.

The first cut of the present wiring printed 0.498 mV on fold_n and 1.15 to
1.32 mV on OUTP and OUTN at the high-resistance corner. The failures table
below gives the causes.

### 7.4 Matching

The input array is one row of 56 um fingers under one n-well on the tail.
Units of two fingers share a drain, so each unit carries current both ways,
and the two halves of the row mirror each other about the axis. Every device
with an even number of fingers therefore has its centroid on the axis and as
many fingers with the drain on the left as on the right. Each main device
has 13 fingers, and segments 0 to 2 have one each. These odd fingers sit at
the axis as twins drawn the same way round: the 28 um segments, then two
islands of four fingers (one main device finger, the 56 um segment and two
more main fingers on each side), then the 14 um segments, each twin beside
its partner. The taps split the row into islands, and an island edge holds
only a main finger, the p device on one edge and the n device on the other,
or a shorted dummy. Two dummies close each end of the row, and the n-well
reaches 3.09 um beyond them. The table below gives, for each pair of twins,
the fingers, the centroid relative to the axis and the turn (fingers with
the drain on the right less those with it on the left), from
layout/tia_array.py.

| Pair | Fingers | Centroid p (um) | Centroid n (um) | Turn p | Turn n | Edge fingers |
|---|---|---|---|---|---|---|
| main | 13 | -0.61 | +0.71 | +1 | +1 | 4 and 4 |
| bit 0 (14 um) | 1 | +6.69 | +8.57 | +1 | +1 | 1 and 1 |
| bit 1 (28 um) | 1 | -8.57 | -6.69 | +1 | +1 | 1 and 1 |
| bit 2 | 1 | -3.52 | +2.23 | -1 | -1 | none |
| bit 3 | 2 | 0 | 0 | 0 | 0 | none |
| bit 4 | 4 | 0 | 0 | 0 | 0 | none |
| bit 5 | 8 | 0 | 0 | 0 | 0 | none |

The small pairs are drawn ABBA with end dummies. The CMFB sense pair sits in
46.5 um fingers between the two halves of its reference, with a shorted
dummy at each end. The folding sinks are AABBBBAA in units that share a
drain, with a shorted dummy on VSS at each end. Both pairs of top sources
are ABBA. Their outer strips are drains, so each end dummy has its gate,
source and drain on that drain, top_p for the fixed pair and top_n for the
CMFB pair, which keeps the two nodes alike (135 fF and 144 fF of wiring).
The two cascode pairs are drawn the same way round.

### 7.5 Devices and extracted figures

The extracted core holds 192 devices against the schematic's 109, as the
table below lists.

| Devices | Schematic | Extracted | Reason |
|---|---|---|---|
| input array | 14 | 66 | 56 um fingers, the 14 um and 28 um segments one finger each, six shorted dummies |
| tails | 2 | 4 | 420 um fingers |
| tail reference and CMFB tail | 2 | 4 | two fingers each, so that both outer strips are sources |
| CMFB sense pair and reference | 3 | 10 | 46.5 um fingers, ABBA, two dummies |
| folding sinks | 2 | 10 | 14.4 um fingers, AABBBBAA, two dummies |
| top sources, fixed and CMFB | 4 | 12 | two fingers each, ABBA, two dummies a pair |
| VCM and tail filter resistors | 2 | 6 | 250 um and 25 um pieces in series |
| all others | 80 | 80 | one finger each |

The extracted figures below come from `signoff run signoff/tia_amp.toml
-j 2`, which ended SIGNOFF PASS (DRC clean in the kit's KLayout deck and in
Magic's full rules, LVS match, capacitance extraction, both rows met and the
layout fault caught by LVS). The schematic figures come from `signoff sim
signoff/tia_amp.toml BENCH --corner CORNER --schematic`. Both were run with
the benches' Cs1 of 28.8 pF a side.

| Figure | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise at 85 C, worst of codes 0, 31, 63 (pA) | schematic | 10.708 | 10.040 | 11.648 |
| | extracted | 10.705 | 10.035 | 11.648 |
| tia_pm (deg) | schematic | 78.69 | 81.44 | 75.06 |
| | extracted | 78.54 | 81.27 | 74.86 |
| tia_cm_pm (deg) | schematic | 68.78 | 75.26 | 64.55 |
| | extracted | 68.01 | 74.16 | 63.87 |

Each folding node carries about 515 fF of wiring capacitance (306 fF in the
first drawn core), 312 to 321 fF of it to the tail, because the m2 strap of
each drain strip runs beside the straps of the tail strips. It lowers tia_pm
by 0.15 to 0.20 degrees and the common-mode margin by 0.7 to 1.1 degrees,
and leaves the noise unchanged.

### 7.6 Failures met

The table lists the failures met while drawing the core. The first four
rows are from the first drawn core, the others from the present wiring.

| Failure | Cause | Fix |
|---|---|---|
| Contacts of the wrong width and spacing in the first DRC run | Cut arrays centred on a 2.5 nm origin rounded their two edges differently | The origin of every array is snapped to the 5 nm grid |
| li enclosing end contacts by less than 0.08 um, tap contacts within 0.12 um of the tap end, filter resistors' RPM 0.3 um apart | Strips drawn to the contact pitch only | li runs 0.08 um past the end contacts, tap contacts stop 0.12 um short, resistors 1 um apart |
| Diffusion beyond 14.9 um of a substrate tap in Magic's full DRC | Sinks first planned as 28.75 um fingers between two tap strips | Sinks drawn as 14.375 um fingers, four more devices |
| LVS refused the schematic | The estimated wire loads are ideal capacitors | Removed once the layout was drawn |
| Tap strips joined to their rail by li with one mcon at the left end, about 11 kOhm to the far end of the sinks' strip | The m1 stubs from the devices to the channels crossed the strips, so the strips could carry no m1 | Stubs on m2 and tracks on m3, trunks on m4; m1 and contacts along every strip, tied at both ends |
| Tail fed from one end through 0.26 um m1 and one via2, about 3.5 mV of source drop in the tails and 1.37 mV across the array | Every net reached its devices from one m3 trunk at the left edge on 0.4 um tracks | Straps along the tails' strips, m4 risers at the array axis and at the sinks, tracks and stubs sized for their current |
| LVS found an extra pfet_01v8_lvt on top_p | The first end dummies of the top sources had their gate on VDD and both strips on top_p, which is no shorted device | Gate, source and drain of each such dummy on the drain net |
| via2 and via3 spacing, and merged via3 cuts, at the trunk field | The straps of neighbouring turned rows overlapped, each with its own cut array | Straps kept inside their row, feeds as wide as their strap |
| m3 spacing of 0.045 um at the trunks of the CMFB row | Stacks of gate lines 0.645 um apart each had a 0.6 um m3 pad | Close stacks of one net share an m3 bar |
| m3 enclosure of via2 of 0.05 um at track ends, m4 enclosure of via3 at trunk ends | Tracks ended at the stub edge, trunks 1.5 um past the last track centre | Tracks run 0.15 um past the last stub, trunks 3.5 um past the last track centre |
| 0.498 mV on fold_n and 1.15 to 1.32 mV on OUTP and OUTN at the high-resistance corner | Stubs sized for the array (0.8 um) also at the sinks, cascode stubs pinched to 0.3 um between neighbouring islands, the array's drain channel 17 um above it over the taller MIMs, and the nmos and pmos cascodes 136 um apart | Stubs as wide as the pitch allows, cascode islands 1.5 um apart, the array raised to the top of its band, current tracks next to the parts, cascodes of both rows near each other, 2 um trunks for OUTP and OUTN |
| 0.31 mV along the tails' drain straps | A 340 um strap of m2 and m3 from the riser to the far end | m4 added to the tail straps |
| top_p carried 81 fF more wiring than top_n, and all four end dummies | Both ABBA pairs had top_p outside | The CMFB pair is drawn with top_n outside |
| The IR script took 24 s and eight threads | numpy's BLAS used every core for small dense solves | One thread, 2 s |

The layout fault (tests/faults/segment_drain_on_other_fold.patch) draws the
drain strip of the 28 um segment on the INP side on fold_p instead of
fold_n, and LVS catches it (unmatched fold_n and fold_p nets in the signoff
run above).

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

The first codestep bench, which section 8.1 replaces, ran the whole channel
at zero input current, where codes 31 and 32 both null within half an LSB.
The code inputs came from PWL sources with 1 ns edges through 1 kOhm, 5 ns
after a rising clock edge, in the sequence 0, 32, 63, 31, 32, 0 and 32.
Every change but the last was followed by a reset pulse of 4 clocks.
Integrator 2's differential output was read once a clock, at 0.45 of the
period after each rising edge. Its steady range at a code joined every
settled 24-clock window at that code, widened by 10 % of its span on each
side, and the recovery was the number of clocks from the change until the
reading stayed inside it. A clock still in reset never counted as
recovered, so 4 meant recovered as soon as RST fell.

| Corner | 0 to 32 | 63 to 31 | 31 to 32 | 0 to 32 without reset | Run time |
|---|---|---|---|---|---|
| tt | 4 | 4 | 4 | 0 | 5 min 22 s |
| ss_cold | 4 | 4 | 4 | 0 | 5 min 47 s |
| ff_hot | 4 | 4 | 4 | 0 | 5 min 18 s |

The step without reset did not overload, because the TIA peaked at -110 mV
(0.76 FS) at ss_cold for the 41 mV offset step, well short of the ideal six
times, since its loop bandwidth and Co slow the edge. No downward or
full-span step was run without reset. The run time is above the plan's
3 minutes (3 min 17 s at tt with the schematic core).

| Failure | Cause | Fix |
|---|---|---|
| The step without reset read 90 clocks at ff_hot while integrator 2 never passed 110 mV | The steady range came from one 24-clock window. A second-order loop at a DC input idles in patterns that depend on its past | The steady range joins every settled window at the same code |
| Windows moved by one count between otherwise equal runs | ngspice's thread setting changes the time steps | `set num_threads=1` in chain and codestep |

### 8.1 Full-span steps with an 8-clock reset

The design review found two faults in the first bench (the design review,
findings on the code-step recovery figure and on the full-span code step).
Its recovery read 137 to 174 clocks on a full-span step while the first
counting window lay within 0.7 counts of the predicted density, and the TIA
was still 0.21 to 0.41 FS off its final value when a 4-clock reset fell
after such a step. The sequencer now holds RST for 8 clocks after every
code change (the datasheet, section 6), and the bench was rebuilt around it.

The codestep bench drives RST as hold does. It rises 5 ns after the rising
edge at which the code changes and falls 5 ns after the eighth edge that
follows. The codes are 0, 32, 63, 31 and 32 at zero input, then 0, 63 and 0
with a pedestal of -75 nA, which moves in 1 us together with the change to
code 0 at clock 232. The changes to 63 at clock 88 and to 0 at clock 232
only set up the next step, which follows 16 clocks later. The step of the
first bench without a reset pulse is no longer run. The table gives the
judged steps, with clocks counted from the first rising edge.

| Step | Pedestal | Code change at clock | Decisions judged |
|---|---|---|---|
| 0 to 32 | 0 | 24 | 56 |
| 63 to 31 | 0 | 104 | 56 |
| 31 to 32 | 0 | 168 | 56 |
| 0 to 63 | -75 nA | 248 | 56 |
| 63 to 0 | -75 nA | 312 | 56 |

Recovery is judged by the count of ones against the density that the
settled TIA output predicts (benches/codestep_post.py). The differential
TIA output is read at 0.45 of the period after each rising edge, near the
end of ph1 where Cs1 samples it, and its mean over the last 16 clocks of
the step is the settled output v. It predicts d = 1/2 + v/(2 FS), with
FS = (Cd1/Cs1) VDD from the drawn ratio 1.28/14.4, which the scaling of
integrator 1 keeps. The decisions are counted from the first one made after
RST falls, which is read at the ninth edge after the change. The loop is
recovered at clock k when the running count of ones from k stays within
2 counts of d times the clocks counted, up to the last decision before the
next change. The recovery is the smallest such k. A k that leaves fewer
than 24 clocks to the end of the step proves nothing, so the recovery is
then the whole step, 56 clocks, above the row's limit of 32.

The tolerance follows from the loop. With integrator gains of 1/2, the
running count from zero state differs from d times the clocks by
integrator 1's state over FS. An ideal loop of those gains, computed in a
few lines of Python outside the project, stayed within 1.4 counts from zero
state at densities of 0.2 to 0.8 over 64 clocks.

The figures below come from `signoff sim signoff/isasigma.toml codestep
--corner CORNER -j 1` on the extracted core, with integrator 1 as section
16.4 gives it. Each cell gives the recovery in clocks and, in parentheses,
the largest distance of the running count from the prediction after it, in
counts.

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 to 32 | 0 (0.94) | 0 (0.62) | 0 (0.56) |
| 63 to 31 | 0 (0.61) | 0 (0.62) | 0 (0.55) |
| 31 to 32 | 0 (0.62) | 0 (0.62) | 0 (0.56) |
| 0 to 63 at -75 nA | 0 (1.26) | 0 (1.06) | 0 (1.08) |
| 63 to 0 at -75 nA | 0 (0.66) | 0 (0.84) | 0 (0.71) |
| Run time | 12 min 39 s | 12 min 30 s | 11 min 8 s |

The TIA output of the same runs, read once a clock, gave the figures
below for the full-span steps. FS is that of the corner (160, 144 and
176 mV).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| TIA peak while RST is high, 0 to 63 (FS) | 1.93 | 1.75 | 2.01 |
| TIA off its final value when RST falls, 0 to 63 (FS) | 0.038 | 0.065 | 0.014 |
| TIA off its final value when RST falls, 63 to 0 (FS) | 0.037 | 0.065 | 0.014 |
| Settled TIA output at code 63 (mV) | -75.78 | -72.39 | -77.45 |
| Settled TIA output at code 0 (mV) | +16.96 | +8.24 | +24.80 |
| Integrator 2 peak, worst step (mV) | 157.0 | 98.4 | 120.6 |

The run times were taken on a machine running six to eight other
simulations. In the same hour and on the same machine, the first bench
(368 clocks) took 13 min 30 s at tt, where the CI run of section 5 gave it
5 min 20 s to 5 min 42 s, so the present deck of 376 clocks costs about as
much. A draft with 64 judged decisions a step (432 clocks) took 12 min
49 s at tt and was cut to the present windows.

A stuck stream misses the row. With the stream of each of the three runs
above replaced by a constant 0 or 1, the post script read 56 clocks for
every step. A copy of the tree with OTA1 unbiased (the IBIAS1 port of dsm
on VSS) read 0, 0, 0, 56 and 13 clocks at tt, so the row missed. At zero
input that broken loop still toggled at a density of 1/2, which is what
zero input predicts, so only the full-span steps showed it (0.464 against
0.261 after 0 to 63).

| Failure | Cause | Fix |
|---|---|---|
| Recovery of 137 to 174 clocks on a full-span step in a review run, with the first window within 0.7 counts of the predicted density | The steady range of integrator 2 came from two 24-clock windows, narrower than the loop's idle patterns at code 63 | Recovery judged by the running count against the density that the settled TIA output predicts |
| TIA 0.21 to 0.41 FS off its final value when a 4-clock RST fell after a full-span step, 0.91 FS absolute with -75 nA | A 4-clock reset is shorter than the TIA's settling after a 63-code offset step | RST held for 8 clocks. The TIA is within 0.065 FS of its final value when RST falls |
| 12 min 49 s at tt for a draft of 432 clocks | 64 judged decisions a step | 56 judged decisions a step, with at least 24 clocks of tracking after a recovery |

## 9. Bias start-up after a dip

The first startup bench, which section 9.1 replaces, ran four copies of the
bias block with their consumer loads, each from its own supply through
10 Ohm: ramps of 1 us, 100 us and 1 ms, and a supply that falls to 0 V in
10 us, stays there for 20 us and rises again in 10 us, after a first start.
The 10 us edges are those of a regulator whose output capacitance is
drained by its load and recharged at its current limit. Each ratio was the
current 50 us after the ramp or the dip over the current 500 us after it.
`signoff sim signoff/isasigma.toml startup --corner CORNER -j 1` gave every
ratio as 1.00 at tt, ss_cold and ff_hot.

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
ss_cold, so that bench caught a missing start-up there. At ff_hot the core
started on leakage alone, so it would not.

### 9.1 Forced-start reference and partial dip

The first bench could not fail for a dead bias, because a core that never
started, or stayed off after the dip, read about 1 (the design review,
finding on the startup row). The bench now runs six copies of the block,
each with its consumer loads and its own supply through 10 Ohm, and
spice/bias.spice is unchanged. The table gives the copies and how each case
is read. A start case divides the copy's IBTIA current by that of the
forced copy at the same instant, and a dip case divides it by the copy's
own current at 199 us, just before the rail falls.

| Copy | Supply | Start case read at | Dip case read at |
|---|---|---|---|
| fast | ramp of 1 us | 51 us | |
| slow | ramp of 100 us | 150 us | |
| long | ramp of 1 ms | 1050 us | |
| dip | ramp of 10 us, 0 V from 210 us to 230 us with 10 us edges | 60 us | 290 us |
| partial | ramp of 10 us, 1.2 V from 201 us to 221 us with 1 us edges | 60 us | 272 us |
| forced | VDD throughout, 1 uA into the loop node for the first 5 us | | |

The injected current starts the forced copy before the run begins and
stops 6 us into it, so its current is the block's started operating point
at the corner whatever the kick does. A reference under 0.1 uA means that
the block was off where it was read, and the case then reads 0.
startup.ratio is the case farthest from 1, and every case is printed
(benches/startup_post.py). The consumer loads are diodes at the density of
the mirror inputs, 9.6 um wide for the 24 uA of OTA1.

`signoff sim signoff/isasigma.toml startup --corner CORNER -j 1` gave
1.0000 for all seven cases at tt, ss_cold and ff_hot, in 6.7 to 7.7 s a
corner. The table gives the forced copy and the partial dip.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IBTIA of the forced copy (uA) | 4.9886 | 5.1518 | 5.0467 |
| IBTIA at 210 us, with the rail at 1.2 V (uA) | 4.78 | 3.42 | 4.81 |
| IBTIA 0.5 us after the rail is back (uA) | 4.989 | 5.152 | 5.047 |
| VCM of the forced copy (V) | 0.8998 | 0.8098 | 0.9897 |

The core keeps running at 1.2 V and returns to its current before the dip
within 0.5 us of the rail, as the design review had found in a run of its
own. After the dip to 0 V it is back by 5 us after the rail.

A core that stays off misses the row. The planted fault
(tests/faults/startup_kick_into_sense.patch) puts the drain of xms on the
sense node, so the kick turns the sensing device on and holds the loop node
low. In a patched copy of the tree every case read 0 at tt and ss_cold,
and at ff_hot the start cases read 0.0018, the dips 0 and the 1 ms ramp 1,
because leakage there charges the kick node and the core starts some
hundreds of microseconds later. startup.ratio read 0 at all three corners.
Three slips that only disable the kick (the gate of xms on VDD or on the
mirror gate, the gate of xmd on VSS) read 0 at tt and ss_cold but 1 at
ff_hot, where leakage starts the core within 50 us of the fast ramp, so
none of them was taken as the planted fault.

| Failure | Cause | Fix |
|---|---|---|
| The startup row read 1 for a core that never started or stayed off after a dip | Each current was divided by the same copy's current 500 us later | Start cases divided by a forced-start copy, dips by the copy's own current before the dip, worst case farthest from 1 |
| A planted slip that disables the kick passed at ff_hot | Leakage alone starts the core at 85 C | The planted fault drives the kick into the sense node, which holds the core off at every corner |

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
residual_mismatch runs the trim search on 30 mismatch draws at tt. The
mismatch row of the span, pedestal_range_mismatch, takes 30 draws at every
corner. The table below gives the channel's runs on the present drawn core,
each `signoff sim signoff/isasigma.toml BENCH --corner CORNER -j 1` with the
extracted core, next to the first drawn core's figures where they were
recorded.

| Bench and corner | Row | Present core | First drawn core |
|---|---|---|---|
| dacspan, tt | pedestal_range | 118.35 nA | |
| dacspan, tt | pedestal_range_mismatch, worst of 30 | 116.04 nA (sample 2), best 118.87 nA | 116.06 nA, best 119.13 nA |
| dacspan, ss_cold | pedestal_range | 94.33 nA | |
| dacspan, ss_cold | pedestal_range_mismatch, worst of 30 | 92.30 nA (sample 2), best 94.84 nA | 92.23 nA |
| dacspan, ff_hot | pedestal_range | 145.66 nA | |
| dacspan, ff_hot | pedestal_range_mismatch, worst of 30 | 142.84 nA (sample 2), best 146.19 nA | |
| trim, tt | residual | 1.803 nA | |
| trim, tt | residual_mismatch, worst of 30 | 2.106 nA (sample 22), best 0.980 nA | 2.371 nA (sample 18), best 1.105 nA |

Every row has its limit (at least 75 nA, at most 6 nA) with a wide margin.
The runs with `--samples 30` at tt (dacspan and trim) and at ss_cold
(dacspan) gave the same figures as the plain runs, because both mismatch
rows carry their 30 draws in the configuration. The ff_hot run with
`--samples 30` was not made for that reason.

The midpoint of the two nulls of each draw of the trim run gives the random
input offset. Its sigma was 1.018 nA, or 0.407 mV at 400 kOhm, against
0.365 mV with the first drawn core, 0.357 mV with the schematic and the
0.6 mV of the plan. The extracted netlist names its devices in another
order, so each draw gives other devices other values, and a sigma from 30
draws is known to about 13 %. The difference is within that.

| Failure | Cause | Fix |
|---|---|---|
| Some dacspan samples of the extracted core took 4 minutes against 8 s | On about one draw in six, every point of a DC sweep fell back to gmin stepping from a converged neighbour. A 1 TOhm shunt on every node helped some draws and not others, and was not kept | dacspan steps 5 nA over the same range, and trim's null sweeps 1 nA, so a slow draw costs about 50 s |

The dacspan run at ff_hot took 1100 s against 170 to 180 s at tt and
ss_cold, slow draws included. The DAC fault of the project
(tests/faults/dac_msb_swapped.patch), applied to a copy with the present
core, gave a reach of -2.93 nA at tt (worst draw -6.89 nA), so dacspan still
catches it.

## 12. Model of errors and noise

The model (python/isasigma/model.py) steps the channel once a clock. The TIA
gives v = g_s (2 Rf I + r(I) - Vos(code)), where r(I) is the residual of the
measured DC transfer from its straight line. Two delaying integrators
follow, y1[n+1] from Cs1 v - Cd1 VDD s and y2[n+1] from Cs2 y1 - Cd2 VDD s,
and the comparator decides on y2 against its offset. Each integrator step is
solved from the charge balance of the transfer phase with the OTA's measured
DC transfer,

    Ci y' + (Cs + Cd + Ci) e(y') = Cs u - Cd VDD s + Ci y + Ci e(y)

where e(y) is the differential input that holds the output at y. The leak of
a finite gain, the soft limit of the output and the OTA offset all come out
of that one table, and the output stops at the ends of the measured
transfer. RST holds both integrators at zero, and a code change throws the
TIA step that the calibration logic waits out. Seeded noise is added at v.

### 12.1 Block simulations

The sndr bench (benches/sndr.py) simulates each block at the corner with the
corner's models and cells, writes its tables into the run folder and builds
the model's parameters from them. The agree bench runs the same
simulations. The table lists the source of each parameter.

| Parameter | Simulation | Fixture |
|---|---|---|
| Vos(code) | DC operating point at 64 codes, zero input | TIA fixture of the noise and trim benches |
| 2 Rf and r(I) | DC sweep of the input from -200 nA to +200 nA in 4 nA steps at the null code | the same |
| g_s | transient of the TIA and the modulator from their DC point, 8 clocks at -100 nA and 12 at +100 nA | tia and dsm with ideal bias currents, clock from a source |
| Cs1, Cd1, Ci1, Cs2, Cd2, Ci2 | AC run at 1 MHz of each MIM line of spice/dsm.spice, mean of the two sides | each capacitor alone on a source |
| OTA transfers and gain | DC sweep of an output-setting source in a unity loop, 20 mV steps | CMFB banks open, vctl held where the charged banks put it |
| comparator offset | transient with a ramp of +-5 mV up and back over 128 clocks, reltol 1e-5 | comp alone, clock from a source |
| TIA noise | .noise at 85 C to 25 MHz, Cs1 attached, at the null code | TIA fixture |
| OTA1 noise | .noise at 85 C to 1.2 GHz at the summing node | integrator 1 as in ph2, capacitors without switches |
| charge of integrator 1 in each chopper state | transient at reltol 1e-4 under a 100 nA sine of 64 clocks, clocks 16 to 64 (section 17.1) | tia and dsm from their DC point, as for g_s |

The noise figures are estimates from .noise and kT/C, because ngspice has no
periodic noise analysis and its devices are silent in transient. The TIA
output spectrum is folded at every multiple of 512 kHz up to 20 MHz into 0
to 256 kHz. Cs1 and Cd1 each leave kT C of charge noise a side and a phase,
so the variance of a sample at v is 4 kT (Cs1 + Cd1) / Cs1^2 at 85 C. The
OTA's noise at the summing node at the end of ph2 is left on the b-plates of
Cs1 and Cd1, so it is referred to v by (Cs1 + Cd1)/Cs1 and folded up to
1.2 GHz. Integrator 2 and its OTA are left out, because integrator 1 shapes
them.

SNDR is taken over 65536 clocks with a periodic Hann window. The sine is
coherent at bin 83 (648.4 Hz), so its second and third harmonics lie in the
band. The signal owns its bin and two bins on each side. The band runs from
bin 2 (15.6 Hz) to bin 256 (2 kHz), which leaves out DC and its window
spread, and its noise is the mean of the other bins times the band's count
of bins. The input is 100.24 nA (-6 dBFS) at the code whose offset lies
nearest zero, with noise seed 1.

### 12.2 SNDR at the three corners

The table gives the figures of `signoff sim signoff/isasigma.toml sndr
--corner CORNER --out build/model/sndr_CORNER -j 1`, run by `make
model-records`. The noise components are referred to the input through
g_s 2 Rf at the corner. The TIA row from .noise is the in-band input noise
of the same run, comparable with the noise row of the specification.
Quantisation is the in-band error of the same model without noise.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cs1, Cd1, Ci1 (pF) | 14.40, 1.280, 28.80 | 16.09, 1.438, 32.16 | 12.79, 1.131, 25.59 |
| Cs2, Cd2, Ci2 (pF) | 2.000, 0.178, 4.000 | 2.243, 0.202, 4.479 | 1.769, 0.155, 3.545 |
| FS (mV) | 160.0 | 144.8 | 175.1 |
| Rf from the DC slope (kOhm) | 199.98 | 217.91 | 178.82 |
| largest TIA residual within +-100 nA (uV) | 0.03 | 0.04 | 0.02 |
| null code, its offset (mV) | 31, -0.721 | 31, -0.642 | 31, -0.373 |
| DAC span Vos(63) - Vos(0) (mV) | 94.6 | 82.2 | 104.2 |
| sampled gain g_s | 0.9965 | 0.9943 | 0.9971 |
| OTA1 gain, swing | 62.7 dB, 0.83 V | 62.2 dB, 0.79 V | 62.7 dB, 0.91 V |
| OTA2 gain, swing | 60.1 dB, 1.07 V | 59.0 dB, 1.01 V | 59.9 dB, 1.17 V |
| integrator leak 1 - p, first and second (ppm) | 398, 540 | 424, 609 | 399, 546 |
| comparator offset (mV) | 0.000 | 0.000 | 0.000 |
| TIA in band from .noise (pA) | 10.63 | 9.98 | 11.55 |
| TIA in band (pA) | 10.99 | 10.60 | 11.56 |
| aliased TIA (pA) | 3.09 | 2.75 | 3.76 |
| kT/C of Cs1 and Cd1 (pA) | 8.56 | 7.45 | 10.15 |
| OTA1 (pA) | 69.67 | 64.57 | 77.55 |
| quantisation (pA) | 7.39 | 5.32 | 8.00 |
| total from the noisy run (pA) | 69.27 | 63.81 | 76.80 |
| peak of y1, y2 (mV) | 168, 117 | 160, 113 | 175, 122 |
| sndr_db | 60.19 | 60.91 | 59.30 |
| without OTA1 noise (dB) | 73.39 | 74.13 | 72.34 |
| real time of the bench (bench_seconds) | 56 s | 55 s | 58 s |

The row of at least 70 dB is missed at every corner, by about 10 dB. Every
loss of the loop was taken out of the model one at a time in the same runs,
with the same noise. Without the OTA transfer curves (gain at zero only),
without any OTA gain, without the comparator offset, with g_s = 1 and
without the TIA residual, SNDR moved by at most 0.05 dB at any corner.
Without the TIA noise, its aliases or kT/C it moved by at most 0.13 dB.
Without the noise of OTA1 it rose by 13.0 to 13.2 dB. The components other
than OTA1 agree with the plan's budget at ff_hot (TIA 11.6 against 11.65
measured, aliases 3.8 against 3.6, kT/C 10.2 against 10.0, quantisation 8.0
against 7.8 pA), and the model without OTA1 noise gives 72.3 dB there
against the plan's 71.4 dB.

### 12.3 Flicker noise of the first OTA

OTA1 has 24.8 uV rms at its input between 10 Hz and 2 kHz at ff_hot and
85 C, 2.73 uV/rtHz at 10 Hz and 395 nV/rtHz at 1 kHz, against about 2 uV
that the plan's 5 pA allows. A .noise run of the OTA in a unity DC loop at
ff_hot gave the device shares below, each in the band and referred to the
input.

| Devices | Kind | Each (uV rms) |
|---|---|---|
| xmcsp, xmcsn, CMFB sinks, 18/1 um | nfet_01v8, flicker | 15.36 |
| xmsp, xmsn, fixed sinks, 6/1 um | nfet_01v8, flicker | 7.97 |
| xm1, xm2, input pair, 240/0.5 um | pfet_01v8_lvt | 1.97 |
| xmpsp, xmpsn, top sources, 60/1 um | pfet_01v8_lvt | 1.65 |
| xmcp, xmcn, NMOS cascodes | nfet_01v8 | 1.08 |

The folding sinks give 97 % of the noise power. A copy of the OTA with every
NMOS device mirrored from IBIAS (xmb0, xmb1, xmb3, xmsp, xmsn) and both CMFB
sinks scaled in W and L together gave 13.1 uV at twice and 7.4 uV at four
times their length. Without the sinks, the pair, top sources and cascodes
alone give 3.9 uV, which is 12 pA at the input at ff_hot, still above the
plan's 5 pA. The OTA needs its flicker noise cut by about 20 dB, for
example by chopping or correlated double sampling of integrator 1, or by
long sinks together with a longer input pair and top sources. The OTA's sinks
were then resized and integrator 1 chopped, and section 15 gives the
result.

### 12.4 Agreement with the transistors

The agree bench runs the chain bench's deck (benches/chain.sp, with the
corner's models and cells and its includes made absolute) and the model from
the bench's own block simulations, with the same 24 clocks of reset, code
32, 32 settling and 256 counted clocks at each input. The model runs without
noise, because the transistor transient is silent, and edge m of the chain
holds the model's bit of clock m - 1. The table gives `signoff sim
signoff/isasigma.toml agree --corner tt --out /tmp/model/agree_tt2 -j 1`,
which took 11 min 7 s on one core, 10 min 11 s of it in the chain run.

| Input | Chain | Model | Difference |
|---|---|---|---|
| -100 nA | 0.3750 | 0.3750 | 0.0000 |
| 0 | 0.4961 | 0.4961 | 0.0000 |
| +100 nA | 0.6250 | 0.6211 | -0.0039 |

density_diff is 0.0039 (one count in 256) against the limit of 0.02. An
earlier run, whose sampled-gain windows were 8 clocks long, read 0.3711 at
-100 nA and the same elsewhere.

### 12.5 SNDR against level, spectrum and crossings

`make model-records` runs the sndr bench at tt, ss_cold and ff_hot and then
the model alone from each run's tables (`python3 benches/sndr.py --tables
RUN --levels CSV`), over -80 to 0 dBFS in 5 dB steps. It writes
build/model/sndr_level_CORNER.csv (level_dbfs, sndr_db) at each corner and
build/model/spectrum_tt.csv (frequency_hz, psd_dbfs), and took 3 min 37 s.
The table gives some of the levels.

| Level (dBFS) | -80 | -60 | -40 | -20 | -10 | -5 | 0 |
|---|---|---|---|---|---|---|---|
| tt (dB) | -11.2 | 6.5 | 26.2 | 46.2 | 56.2 | 61.2 | 66.2 |
| ss_cold (dB) | -10.9 | 7.2 | 26.9 | 46.9 | 56.9 | 61.9 | 66.8 |
| ff_hot (dB) | -12.0 | 5.5 | 25.3 | 45.3 | 55.3 | 60.3 | 65.3 |

SNDR rises by about 1 dB per dB over the whole range, as in a channel
limited by a fixed noise. The spectrum holds the power in each 7.8125 Hz bin
up to 32 kHz against a full-scale input sine, with the Hann window, so the
sine's centre bin reads 1.8 dB below its level (-7.8 dBFS at -6 dBFS). The
in-band floor is -94 dBFS a bin, no harmonic shows above it, and the shaped
noise rises to -83 dBFS a bin at 5 to 10 kHz and -61 dBFS at 20 to 32 kHz.

`make model-crossings CROSSINGS_JOBS=1` runs the sndr bench at the six
corners of benches/crossings.toml and writes build/model/sndr_crossings.csv.
It took 6 min 48 s, and the table gives its figures.

| Corner | sndr_db | without OTA1 noise |
|---|---|---|
| ss_cold_typical_rc | 59.84 | 73.04 |
| ff_hot_low_supply | 59.25 | 72.90 |
| ss_cold_low_rc | 58.33 | 71.94 |
| ff_hot_high_rc | 61.75 | 75.09 |
| ff_cold | 58.79 | 71.72 |
| ss_hot | 61.39 | 74.47 |

### 12.6 Model fault

tests/faults/cs1_tenth_area.patch draws both Cs1 capacitors 26.78 um square
instead of 84.7 um. It applies with `patch -p1` to a copy of the tree, and
the sndr bench in that copy (`signoff sim signoff/isasigma.toml sndr
--corner CORNER -j 1`) measured Cs1 at 1.45 pF at tt. The table gives SNDR
in dB with and without the fault.

| Corner | Without the fault | With the fault | Without OTA1 noise, without and with the fault |
|---|---|---|---|
| tt | 60.19 | 53.73 | 73.39, 59.65 |
| ss_cold | 60.91 | 55.25 | 74.13, 61.56 |
| ff_hot | 59.30 | 52.91 | 72.34, 57.81 |

The fault fails the sndr row at every corner, but so does the design without
it, so the faults check of signoff cannot count it as caught until the noise
of OTA1 is cut. The last column shows that it will be caught then, by 12 to
15 dB.

### 12.7 Held samples of the TIA output

The sampled-gain run reads the voltage held on Cs1 once a clock. Most clocks
lie within 0.1 mV of their window's mean, but single clocks stray further,
and the rms deviation (held_spread_uv) was 235 uV at tt, 480 uV at ss_cold
and 27 uV at ff_hot. A copy of the tt run with the modulator's inner nodes
saved, held at -100 nA for 150 clocks, showed two effects. A step of about
70 uV follows the previous bit, which acts as a change of FS of 0.02 % and
is harmless. Once in about 130 clocks the TIA output is kicked twice as hard
as usual at the start of ph1 (8 mV against 4 mV), its input moves by
0.4 mV, and the held sample is 1.9 mV off, falling back over the next four
clocks. The net area of such an event, about 0.5 mV clock, would give some
10 pA in the band if the events came at random times. The one in the record
was followed in the same clock by the largest step of integrator 1 (y1 from
-60 mV to -158 mV). The path from the modulator to the TIA was not found,
and the model does not carry it.

### 12.8 Failures met

The failures below were met while the model and its benches were built.

| Failure | Cause | Fix |
|---|---|---|
| A DC deck with the TIA and both OTA fixtures took 3 min 11 s at tt | Every point of the OTA sweep stepped gmin, and each step solved the TIA too | The OTA sweep and the TIA sweep are separate decks, the OTA sweep has 20 mV steps, and the OTA deck takes 10 s |
| The OTA sweep read an output of zero at every input | The OTA deck had no supply source once it was split from the TIA fixture | vdd source in the OTA fixture |
| Comparator decisions within about 2 mV of the threshold came out at random (offset 2.0 mV, zone 4.7 mV at tt) | The default reltol of 1e-3 resolves the latch's regeneration poorly, at time steps of 1 to 10 ns alike, and Gear integration did not help | reltol = 1e-5 in the comparator deck, which gives an offset of 0.000 mV and no mixed decisions |
| The sampled-gain run from a supply ramp had not settled after 23 clocks | The TIA output swung to -985 mV during the ramp and took some 45 us to return | The run starts from the DC point at full supply |
| Held samples drifted by 0.97 mV within a window at ff_hot_high_rc | Single clocks stray by up to 1.6 mV (section 12.7), and two of them fell in one half of an 8-clock window | Windows of 12 clocks, and the drift test compares the medians of their halves |
| The TIA spectrum ended at 19.95 MHz, short of the fold | .noise with 40 points a decade stops at the last point below 20 MHz | .noise to 25 MHz |

## 13. Calibration logic

The sequencer isasigma_cal (rtl/isasigma_cal.sv) runs the
successive-approximation search of the offset DAC code on the bitstream,
clocked by the 512 kHz modulator clock. It is one module with one clock.
rst_n clears it asynchronously and is released through a two-flop
synchroniser, and cal and load pass two-flop synchronisers of their own
(section 13.9). Every search is a chain of code applications. Each applies a
code, raises hold (RST) for 8 clocks, waits 64 clocks with bs ignored and
then counts ones over a window of 1024 clocks, or 4096 for the final count.

### 13.1 Schedule

The edge at which code takes its new value is edge 0 of an application.
Hold is high after edges 0 to 7 and low from edge 8, the wait covers the
bits sampled at edges 9 to 72, and the window counts the bits sampled at
edges 73 to 1096. The last bit of a window is added to the count
combinationally, so the decision and the next code fall on edge 1096 and
the applications follow each other without a gap. A step therefore takes
exactly 1096 clocks, and the final count 4168. The table gives the length of
a whole calibration from the edge at which the search starts.

| Search | Applications | Clocks | Time at 512 kHz |
|---|---|---|---|
| seventh step made | 7 steps and the final count | 11,840 | 23.1 ms |
| seventh step skipped (c = 63) | 6 steps and the final count | 10,744 | 21.0 ms |

The final code is applied with its hold and wait even when it equals the
code last counted, so every search has the same shape.

The hold of 8 clocks follows the design review, finding on the TIA after a
full-span code step: after 4 clocks the TIA was still 0.69 FS off at
ss_cold, and within about 0.07 FS after 8. The model's Schedule carries the
same hold, wait, windows and ok band as the RTL's localparams. The test
test_rtl_schedule_equals_the_model_schedule reads the localparams and
compares them, and the bench takes the ok band of its band-edge streams from
the model's Schedule.

### 13.2 Registers

The RTL holds 74 flip-flops, which the table lists. Synthesis re-encodes
phase and stage one-hot, so the netlist holds 77.

| Register | Bits | Reset | Function |
|---|---|---|---|
| reset_sync | 2 | 0 | release synchroniser of rst_n, cleared by rst_n itself |
| cal_sync, load_sync | 3, 3 | 0, 0 | two synchroniser flops and the previous level, for the edge detectors |
| code_sample | 6 | none | code_in, one edge before the synchronised load acts |
| code | 6 | 32 | DAC code, the trial during a search |
| done, ok | 1, 1 | 0, 0 | search or load ended, final count within 23 of 2048 |
| hold | 1 | 1 | RST of the modulator, set at once while rst_n is low |
| phase | 2 | hold | idle, hold, wait or count |
| stage | 3 | apply | SAR step, seventh step, final count, code applied after reset, or code applied by load |
| timer | 12 | 7 | clocks left in the phase |
| ones | 13 | 0 | ones counted in the window |
| bit_index | 3 | 5 | bit under trial |
| base | 6 | 0 | code c found so far |
| held_count | 11 | 0 | count of the last trial |
| held_upper | 1 | 0 | the held count belongs to c + 1 (last trial rejected) |

Every register but the reset synchroniser and code_sample is cleared by the
synchronised reset. The ones counter is 13 bits wide, so neither window can
wrap it. A step compares the low 11 bits, which hold up to 1024, against 512
and stores them in held_count.

### 13.3 Seventh step

After six trials, held_count is the count of the last trial, c | 1. When
that trial was kept it is the count of c, and the seventh step counts c + 1.
When it was rejected it is the count of c + 1, and the seventh step counts
c. A search that kept no trial ends in the second case with c = 0, so code 0
is counted and never compared against an empty register. The code nearer
512 is kept, c on a tie. The seventh step is skipped at c = 63.

Ties at the seventh step are common. At 0 nA both tt and ss_cold count 514
at code 31 and 510 at code 32, so the tie rule decides the code at zero
pedestal.

### 13.4 Reset and commands

While rst_n is low, hold is high without a clock, code is 32 and done and ok
are clear. After the release hold falls at the tenth rising edge, 2 edges of
the synchroniser and 8 of hold, and done stays clear.

A rising edge of cal starts a search from the first trial, also while a
search runs. A rising edge of load writes code_in, aborts any search, clears
done and ok, and raises done with ok clear once its hold and wait have
ended. If load and a rising edge of cal are taken at the same edge, load is
obeyed. A cal that is already high when rst_n rises counts as a rising edge
and starts a search at the fifth edge after the release. Section 13.9 gives
the edges.

### 13.5 Bench

cal_bench (benches/cal_bench.py, with the cocotb tests in benches/cal_tb.py
and the cases in tests/cases/cal_cases.toml) runs the RTL in Icarus 13
through cocotb 2.1.0. The bench clocks the DUT from Python at 1953.125 ns
and changes its inputs on the falling edge, or at a queued offset from the
next rising edge in the cases of section 13.10. After every rising edge from
the start of a search it steps a model channel once with the code and hold
that the DUT shows and drives the returned bit on bs. Before that edge the
channel is not stepped, so the start of the search and the model's own
search (reference_calibration) coincide. A case passes only if the DUT
starts at the edge that the synchronisers give, applies exactly the model's
list of codes at edges 0, 1096, 2192 and so on from there, holds each for
exactly 8 clocks, and raises done on the clock at which the model's search
ends with the same code and ok. cal and load are held for 2 clocks, the
shortest that the datasheet allows.

The table lists the cases. The pedestals beyond the span lie outside the
span of the model's nominal DAC curve (117 nA at tt, 84 nA at ss_cold,
156 nA at ff_hot) as well as the transistors' span.

| Case | What it covers |
|---|---|
| reset_unknown_inputs | rst_n low with every input at x for 8 clocks, then cal and load low, bs and code_in still x for 300 clocks after the release |
| pedestals | 0, +-40 and +-75 nA, and +-125 nA (tt), +-100 nA (ss_cold) and +-165 nA (ff_hot), at each corner's supply, temperature and replica Rf |
| ss_cold_minus_96 | every trial rejected, code 0 counted at the seventh step |
| tie_at_step_7 | made-up stream of 516 ones at code 20 and 508 at code 21, falling 8 a code |
| stuck_at_1, stuck_at_0 | end at code 63 and code 0 with ok clear |
| band_high_inside, band_high_outside, band_low_inside, band_low_outside | made-up streams of one density at every code, final counts at each edge of the model's ok band and one count beyond it (2071, 2072, 2025 and 2024) |
| load_mid_search, load_after_done | load at clock 2500 of a search and after a finished one, done rising after the load's hold and wait |
| cal_again_mid_search | cal rises again at clock 5000 |
| reset_mid_search | rst_n falls between edges at clock 3900, hold checked in the same time step, released after 10 clocks, and a new search |
| release_with_cal_high (3 cases) | section 13.10 |
| cal_before_edge, cal_at_edge, cal_after_edge | section 13.10 |
| load_before_edge, load_at_edge, load_after_edge | section 13.10 |

Each search case also checks that the model's own search shows what the
case claims to cover (a tie, no trial kept, an end of the span, an edge of
the ok band), so a case that stops covering it fails.

`signoff sim signoff/isasigma.toml cal_bench --corner tt -j 1` gave
failures = 0 and unknown_outputs = 0 (43 cases, 56 s). With the planted
fault (tests/faults/cal_tie_keeps_upper.patch, a strict less-than at the
seventh step) applied to a copy of the tree, the same command gave
failures = 16. Those were the tie stream, both 0 nA pedestals at tt and
ss_cold, the stuck-at-0 stream, both low band-edge streams, load_after_done,
whose search runs at 0 nA at tt, and all nine cases of section 13.10, whose
searches run on tie streams.

### 13.6 Mutations of the RTL

Each edit below was made to a copy of the first RTL (hold of 4 clocks, no
synchronisers), and the bench of that time (34 cases) was run outside
signoff (`python3 benches/cal_bench.py` in the copy). The table gives the
cases that caught it. Section 13.10 gives the edits of the synchronised RTL.

| Edit | Cases failed |
|---|---|
| tie keeps c + 1 | 5 (7 with the band-edge cases) |
| final window of 1024 clocks | 28 |
| 10-bit step count | 1 (stuck_at_1) |
| hold reset to 0 | 2 (both reset cases) |
| hold of 3 clocks | 30 |
| wait of 63 clocks | 28 |
| held count kept only when the trial was kept | 5 |
| seventh step made at c = 63 | 4 |
| ok band widened to 2024 | 1 (band_low_outside) |
| ok band narrowed to 2070 | 1 (band_high_inside) |
| load leaves done set | 1 (load_after_done) |
| cal ignored while a search runs | 1 (cal_again_mid_search) |
| synchronous reset | 2, with unknown_outputs = 9 |
| cal obeyed before load at the same edge | none |

No case drives load and a rising edge of cal at the same edge, so the
precedence of load is not checked by the bench.

### 13.7 Flow

cal_flow (benches/cal_flow.py, with rtl/flow/config.mk and
rtl/flow/constraint.sdc) runs the stock ORFS flow on sky130hd at 1953.125 ns
with a hold margin of 0.1 ns and a 5 % derate (set_timing_derate -early 0.95
and -late 1.05), which the flow carries into 6_final.sdc. bs and the outputs
have 20 % of the period as external delay. rst_n, cal, load and code_in are
false paths from their ports, because the host does not time them to clk
(section 13.9). Every output lands in the run folder.

The flow times the three Liberty corners in the table. slow and fast are
Liberty corners at the supply and temperature of the channel's ss_cold and
ff_hot, not those analog corners themselves. fast_cold is the kit's
hold-worst corner, which no analog corner reaches. cal_flow checks that the
final report loaded Liberty for exactly the corners that config.mk names,
and fails otherwise.

| Flow corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 |
| fast | sky130_fd_sc_hd__ff_100C_1v95 |
| fast_cold | sky130_fd_sc_hd__ff_n40C_1v95 |

The table gives the result of `signoff sim signoff/isasigma.toml cal_flow
--corner tt -j 1` on two cores.

| Figure | Value |
|---|---|
| slack_ns, worst of setup and hold at the three corners | 0.1415 ns (removal, reset_sync to timer, fast_cold) |
| worst setup slack | 1550.21 ns (slow corner) |
| violations, routing DRC and antenna nets | 0 |
| standard cells, including 147 tap cells | 724 |
| area of the standard cells | 5610.4 um2 |
| core area | 11961.5 um2 |
| run time of the flow | 308 s |

An OpenROAD session loaded 6_final.odb with 6_final.sdc and the SPEF at each
corner and reported each corner in turn. The table gives the worst slack of
each check, in ns.

| Corner | Setup | Recovery | Hold | Removal |
|---|---|---|---|---|
| slow | 1550.21 | 1950.81 | 0.69 | 0.21 |
| fast | 1559.50 | 1952.45 | 0.22 | 0.17 |
| fast_cold | 1559.49 | 1952.45 | 0.21 | 0.15 |

The worst check is the removal of the synchronised reset at the flops of the
timer, 0.15 ns in that session and 0.1415 ns in the flow's own metric, which
the row takes. The worst register-to-register hold is the synchroniser's
second flop (0.21 ns at fast_cold). The netlist holds no tie cell, so the
padding of conb_1 at each legalisation does not act on this design.

### 13.8 Failures met

The table lists the failures met while the bench was built.

| Failure | Run | Cause | Fix |
|---|---|---|---|
| A copy of the RTL with the ok band widened by one count (2024 to 2071) passed all 30 cases of the first bench | mutation run, `python3 benches/cal_bench.py` in a copy | No model pedestal ends with a final count at an edge of the band | Four made-up streams of one density at every code end at code 63 or code 0 with final counts of exactly 2071, 2072, 2025 and 2024 |
| At ff_hot, +-150 nA lies just beyond the transistors' span (146 nA) but inside the model's span of 156 nA, and the model's search trimmed it (code 62 and code 1, ok set) | reference_calibration on the nominal model at ff_hot, called from python3 | The model's nominal DAC curve and the transistors differ in span, 84 nA against 94 nA at ss_cold and 156 nA against 146 nA at ff_hot | The cases beyond the span sit at +-125, +-100 and +-165 nA, beyond both |

At ss_cold the model's span is 84 nA, so the -96 nA case ends at code 0 with
a final count of 1971 and ok clear, while a hand calculation leaves 1.9 nA
at code 0 on the transistors (design review, finding 18). The case still
covers its point, because every trial is rejected and code 0 is counted at
the seventh step.

### 13.9 Synchronised interface

rst_n, cal, load and code_in come from the host's pins, which are not timed
to clk (design review, findings on the reset release and on cal and load).
The table gives how each enters the logic. Edge 1 is the first rising edge
after the input changes.

| Input | Path | Taken at |
|---|---|---|
| rst_n falling | clears reset_sync, whose output clears every other register | at once, without a clock |
| rst_n rising | reset_sync, two flops | state runs from edge 3, hold falls at edge 10 |
| cal rising | cal_sync, two flops and an edge detector | edge 3 |
| load rising | load_sync, two flops and an edge detector | edge 3 |
| code_in | code_sample, one flop | edge 2, used at edge 3 |

hold rises in the same time step as rst_n falls, because the reset
synchroniser is cleared by rst_n and clears hold in turn. A release of rst_n
reaches every register at one edge, so the stage register can no longer be
split between its old and new value.

The synchroniser flops of cal and load are cleared by the synchronised
reset. A cal held high through a reset therefore shows a rising edge after
the release, and the search starts at edge 5. done falls at the edge that
takes cal or load, so a host that polls done from 4 clock periods after
raising cal never reads the previous result. After a load, done rises 72
clocks after the code is applied, when its hold and wait have ended, and ok
stays clear.

code_in is a bus, so it is not synchronised bit by bit. code_sample takes it
at every edge, and only the sample taken one edge before the synchronised
load acts is used. That edge comes more than one clock after load rises, so
code_in has settled and code_sample is not metastable when it is used. It
comes at most 2 clock periods after the rise, or up to the first flop's
setup window later when load rises inside that window. The datasheet
therefore asks for code_in to be held until 10 ns after load falls.

An input that changes inside the setup window of edge 1 may be taken one
edge later, at edge 4 instead of 3.

### 13.10 Cases near a clock edge

Each case below changes its input 1 ns before a rising edge, in the same
time step as the edge, or 1 ns after it, and that edge is counted as edge 1.
Before or after the edge, exactly one edge is accepted for the command to be
taken. With the edge, both the edge that the synchronisers give and the next
are accepted, because both are correct for a change inside the setup
window.

| Cases | Sequence | Checks |
|---|---|---|
| release_with_cal_high_before_edge, _at_edge, _after_edge | cal high from the start of a search, rst_n low for one clock at clock 3000, released near an edge | outputs at once and under reset, hold high without a gap until 8 clocks after the restart, restart at edge 5 (before), 5 or 6 (with) or 6 (after), then the model's search of the tie stream |
| cal_before_edge, cal_at_edge, cal_after_edge | a finished search at code 20 with done high, then cal near an edge for a search that ends at code 45 | done and code of the old result unchanged before cal is taken, done low from edge 3 (before), 3 or 4 (with) or 4 (after) until the model's search ends |
| load_before_edge, load_at_edge, load_after_edge | a finished search at code 20, then load of code 45 for 2 clocks, code_in moved to 7 1 ns after load falls | load taken at edge 3, 3 or 4, or 4, code 45 from there, hold 8 clocks, done low until 72 clocks after the load and high after, ok clear |

In Icarus, a change written in the same time step as the rising edge was
taken by that edge in every case (release at edge 5, cal and load at
edge 3).

Each edit below was made to a copy of the synchronised RTL, and the bench
was run outside signoff (`SIGNOFF_DIR=run python3 benches/cal_bench.py` in
the copy). The table gives the cases that caught it.

| Edit | Cases failed |
|---|---|
| the RTL before the synchronisers (hold of 4 clocks) | 43 |
| hold of 7 clocks | 43 |
| cal edge detected after one flop | 41 |
| load edge detected after one flop | 5 (every load case) |
| code_in taken at the edge that acts on load | 2 (load_before_edge, load_after_edge) |
| cal leaves done set | 3 (the cal edge cases) |
| load never raises done | 5 (every load case) |
| reset synchroniser cleared only at a clock edge | 5, with unknown_outputs = 9 |
| state released by the raw rst_n | 5 (both reset cases and the three release cases) |
| cal synchroniser reset to 1 | 3 (the three release cases) |

load_at_edge passes a copy that takes code_in at the acting edge. The load
is taken at edge 3 there, which is also when load falls, and code_in moves
1 ns later, so that edge still reads code 45. The cases before and after the
edge catch the edit.

### 13.11 Trim bench with the synchronised logic

The trim bench runs the same RTL in Icarus against the model on the corner's
transistor DAC curve, starting each search at the edge that takes cal.
`signoff sim signoff/isasigma.toml trim --corner tt -j 1` chose codes 11,
20, 31, 43 and 52 for -75, -40, 0, +40 and +75 nA, all with ok set, and
codes 0 and 63 with ok clear at -131 and +131 nA. The residual on the
transistors was at most 1.803 nA (residual_na) against the specification's
6 nA. The same command ran the 30 mismatch samples of the project row
residual_mismatch, which gave 1.105 to 2.371 nA, the worst at sample 18.

### 13.12 Failures met with the synchronised interface

No design failure was met while the synchronisers and the hold of 8 clocks
were added. Every case of the bench, the planted fault and the flow gave the
figures above on their first run at the final RTL. The table lists the
bench gap that the mutation runs showed.

| Failure | Run | Cause | Fix |
|---|---|---|---|
| load_at_edge passed a copy of the RTL that takes code_in at the acting edge | mutation run in a copy, `SIGNOFF_DIR=run python3 benches/cal_bench.py` | Icarus takes a change written with the edge at that edge, so the late sample still fell before code_in moved | None in the design. load_before_edge and load_after_edge catch the edit, and the case stays |


## 14. Datasheet plots

The datasheet's plots are written by doc/datasheet_plots.py, which `make
datasheet` runs after `make layout-png`. It runs each bench it needs with
`signoff sim signoff/isasigma.toml BENCH --corner CORNER --samples 0 --out
build/datasheet/BENCH_CORNER -j 1`, two runs at a time, and reads the tables
that the benches write in their run folders. Each plot is a 640 x 400 PNG
under doc/plots/, and the script prints the command and run folder behind
every plot. A failed run, or a table that is missing or garbled, stops the
script with a non-zero exit that names the log or the file. The SNDR and
spectrum plots read the model's CSV records under build/model/, which are
checked before any bench is started. The plots and their sources are listed
below.

| Plot | Bench or record | Corners | Table read |
|---|---|---|---|
| dac_transfer.png | trim, dacspan | tt, ss_cold, ff_hot | dac_curve.txt, dacspan_code0.txt |
| input_noise.png | noise (85 C) | tt, ff_hot | noise_code0.txt, noise_code31.txt, noise_code63.txt |
| tia_loop.png | tia_loop | tt, ss_cold, ff_hot | loop_dm_c31_cs1.txt |
| sndr_level.png | model record | tt, ss_cold, ff_hot | sndr_level_CORNER.csv |
| output_spectrum.png | model record | tt | spectrum_tt.csv |

The input-referred DAC offset is Vos divided by the corner's transimpedance
2 Rf, taken as the least-squares slope of the dacspan bench's code-0 sweep
(-250 nA to +250 nA). The slope includes the finite loop gain, which is the
factor that refers Vos to the input, and the chain bench's resistor replica
would need a 20-minute run per corner. The trim bench's own slope at code 32
agreed with it to 0.1 kOhm at every corner.

### 14.1 Figures read off the plots

The figures below come from `make datasheet DATASHEET_PLOTS="dac_transfer
input_noise tia_loop"`, which made every bench run of the first three plots
(1 min 11 s on two cores).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Vos at code 0 and 63 | -47.32 / +47.32 mV | -41.10 / +41.10 mV | -52.09 / +52.09 mV |
| 2 Rf, dacspan slope | 399.9 kOhm | 435.8 kOhm | 357.6 kOhm |
| DAC span at the input | -118.3 to +118.3 nA | -94.3 to +94.3 nA | -145.7 to +145.7 nA |
| loop crossover, code 31, Cs1 attached | 159.4 kHz | 172.5 kHz | 152.7 kHz |
| phase margin, code 31, Cs1 attached | 79.7 deg | 82.1 deg | 76.5 deg |
| input noise density at 1 kHz, 85 C, code 31 | 0.229 pA/rtHz | not plotted | 0.248 pA/rtHz |

The span at the input matches the dacspan bench's null currents (reach
118.3, 94.3 and 145.7 nA). The DAC curve follows the logarithm of the width
ratio of the input pair, so its steps are larger at the ends than at
mid-code (1.67 mV against 1.40 mV at tt). At ff_hot the step from code 31 to
32, where the MSB changes, is 0.75 mV against 1.74 mV on either side, which
is 2.1 nA at the input. Codes 0 and 63 give the same noise density
(0.250 pA/rtHz at 1 kHz at ff_hot). Code 31 is up to 5 % lower below
100 Hz, where flicker noise rises. The density at 10 Hz is 0.60 pA/rtHz at
ff_hot and falls to 0.245 pA/rtHz at 2 kHz.

### 14.2 Failures met

The failures below were met while the plots were built.

| Failure | Cause | Fix |
|---|---|---|
| dacspan alone took 8 min 16 s at tt (`signoff sim signoff/isasigma.toml dacspan --corner tt --out /tmp/plots/dacspan_tt -j 1`) | `signoff sim` also runs the 30 mismatch samples of every row that has samples at tt (pedestal_range_mismatch, residual_mismatch) | The plots show nominal devices only, so the script passes `--samples 0`, and a trim run takes about 30 s |
| The noise spectrum could not be read by its vector name | After a noise analysis ngspice leaves the integrated plot (inoise_total) current | The noise bench calls `setplot previous` after each `print in_rms_pa` and writes inoise_spectrum with wrdata, first tried on a two-resistor deck |
| A run of `make datasheet` in a copy of the tree stopped at the trim bench with "trim: cocotb is not installed" | The trim bench runs the calibration logic through cocotb, and `python3 benches/trim.py` takes the first python3 on PATH | The target is run with the project's venv (build/venv/bin) first on PATH, as in CI |

The edit of the noise bench left the printed in_rms_pa lines and their order
unchanged. At ff_hot (85 C) they read 11.648241476, 11.540843115 and
11.648226391 pA both before and after it (`signoff sim
signoff/isasigma.toml noise --corner ff_hot --out
/tmp/plots/noise_ff_hot_before -j 1`, then `_after`), and
signoff/tia_amp.toml still gives 11.648 pA on the extracted core. The
trapezoidal integral of the written spectra gives 11.650, 11.542 and
11.650 pA.

### 14.3 Open items

The noise sweep `dec 20 10 2k` ends at 1995 Hz, the last logarithmic point
below 2 kHz. It leaves out 5 Hz of the band, about 0.06 % of the rms
figure.

`make datasheet` makes the model's records first (MODEL_RECORDS, which is
`make model-records` by default, section 12.5). `make datasheet
MODEL_RECORDS=` plots from the records already in build/model.

## 15. Chopped first integrator

The first SNDR runs (section 12.2) missed the 70 dB row by about 10 dB at
every corner, because of OTA1's noise. Its in-band share was flicker noise
of the folding sinks, and its folded share came from their channel noise,
which a .noise run with each device's share listed (100 kHz to 1.2 GHz at
the summing node, ff_hot) put at 71 % of the wideband power. The table
gives OTA1's noise referred to the input at ff_hot for copies of the OTA,
folded as the model folds it, and the same with the OTA chopped at half
the clock rate. The runs used the OTA noise fixture of the sndr bench with
the cells of a sndr run at ff_hot.

| OTA copy | Folded (pA) | Chopped (pA) |
|---|---|---|
| as first drawn, sinks W/L 6 and 18 at L = 1 um | 77.25 | 17.32 |
| sinks and mirror 4 times longer, W/L kept | 26.42 | 13.96 |
| sinks and mirror 8 times longer, W/L kept | 20.31 | 13.67 |
| sinks and mirror 4 times longer, W/L a sixth | 27.34 | 10.12 |
| sinks and mirror 8 times longer, W/L a sixth | 22.32 | 9.91 |
| the last with a 480/1 um input pair | 20.16 | 9.74 |

Longer sinks alone leave the flicker of the pair, top sources and cascodes
(3.9 uV, 12 pA), and chopping alone leaves the folded channel noise of the
sinks (17 pA). About 11 pA is what 70 dB allows at ff_hot with a margin, so
both were done. Raising the folding node to take the sinks out of triode
made the chopped figure worse (10.1 to 12.4 pA), because their gm rises.

The changes are these:
- spice/ota.spice: the NMOS mirror and both sinks are 4 um long with W/L of
  1 to 3 (4/4, 12/4 and 2/4 um), so they run at a large overdrive. Both
  OTAs use it.
- spice/dsm.spice: a chopper of transmission gates sits on OTA1's inputs and
  outputs. A toggle flip-flop clocked by ph1 swaps both at the start of every
  ph1, while Ci1 holds the state, through a break-before-make pair, so o1p
  and o1n are never shorted. RST clears the flip-flop.
- python/isasigma/model.py: the sampled density of OTA1's noise is mirrored
  about a quarter of the clock rate (the function chopped), which is what a
  sign change on alternate clocks does to it. A test generates a seeded
  noise, chops it and finds the predicted in-band power.

The figures below come from `signoff sim signoff/isasigma.toml BENCH --corner
CORNER -j 1` after the change. The sndr rows come from `make model-records`
with the final sampled-gain windows (below), and the first runs with the
earlier windows gave 72.41, 73.43 and 71.10 dB. The same seed then gives a
different quantisation pattern, and SNDR moved by up to 0.4 dB although no
block parameter moved by more than 0.05 % (the sampled gain, by 0.035 % at
tt). The SQNR of the ideal loop at the same input moved by 1.2 dB as well.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db | 71.99 | 73.10 | 71.09 |
| OTA1 noise (pA) | 8.68 | 7.73 | 10.15 |
| total noise (pA) | 17.81 | 15.67 | 19.74 |
| OTA1 DC gain (dB) | 58.7 | 60.0 | 56.6 |
| integrator 1 leak (ppm) | 634 | 544 | 802 |
| integrator_pm (deg) | 99.1 | 103.7 | 93.7 |
| integrator_cm_pm (deg) | 88.6 | 84.8 | 88.5 |
| chain density error | 0.0039 | 0.0135 | 0.0121 |
| chain power (mW) | 0.703 | 0.628 | 0.808 |
| chain VCM ripple (mV) | 36.7 | 65.9 | 34.8 |
| codestep recover_clocks, worst step | 25 | 6 | 6 |
| codestep recover_clocks_no_reset | 0 | 5 | 64 |

The agree bench at tt gave density_diff = 0.0039 (chain 0.3750, 0.4961 and
0.6250, model 0.3750, 0.5000 and 0.6211). The chain's density errors are
those of the first cut to the fourth digit.

Three figures moved and were looked at in the saved waveforms:
- VCM ripple rose by a third to a half. The chain's VCM trace at ss_cold
  shows the same short dips at the phase edges as before (section 10), about
  4 mV at 10 ns after the rising edge of CLK and back within 40 ns, so no
  sampling edge sees it. No density moved.
- recover_clocks of the 63 to 31 step at tt is 25 clocks, against 4 before.
  Integrator 2's samples after the reset pulse follow the idle pattern of
  code 31 at once, a slow limit cycle of about 27 clocks whose extreme
  (99.5 mV) is outside the 24-clock steady window (-84.9 to +64.0 mV). The
  count measures the window, not an overload. The row (at most 32) holds.
- OTA1's DC gain fell by about 4 to 6 dB, because the sinks sit at the edge
  of triode. The leak stays under 0.1 %, and the model run without the
  OTA's measured transfer moved SNDR by under 0.4 dB.

With the planted model fault (Cs1 at a tenth of its area) applied to a copy
of the tree, the sndr bench at ff_hot gave 57.97 dB.

The first run of `make model-crossings` after the change stopped at
ss_cold_low_rc and ff_hot_high_rc, where the sndr bench refused its
sampled-gain windows because the held samples drifted by 0.33 and 0.56 mV
(the check allows 0.5 % of the 80 mV step). A copy of that run at
ff_hot_high_rc with the modulator and common-mode nodes saved showed the
cause. The operating point leaves the OTAs' switched-capacitor CMFB without
a state (o1 common mode at 1.75 V), so the first clock kicks VCM from 0.99 V
to 1.37 V. VCM is back within 3 mV only after about 20 us, and the TIA's
input common mode follows it through Rf. The one-clock strays of 2 to 4 mV
seen in the earlier run moved to other clocks when only the stop time of
the run changed, so they are taken as numerical. The windows were moved 20
clocks later (low window from clock 30, high window from clock 62), which
lengthens the block simulation by about 40 us. With them every crossing was
measured, as the table gives (`make model-crossings CROSSINGS_JOBS=3`,
build/model/sndr_crossings.csv).

| Crossing corner | sndr_db | without OTA1 noise |
|---|---|---|
| ss_cold_typical_rc | 71.74 | 73.43 |
| ff_hot_low_supply | 71.20 | 72.67 |
| ss_cold_low_rc | 70.65 | 71.82 |
| ff_hot_high_rc | 74.02 | 74.90 |
| ff_cold | 71.05 | 71.40 |
| ss_hot | 73.67 | 75.05 |

The thinnest margins, 0.65 dB at ss_cold_low_rc and 1.05 dB at ff_cold, are
at crossings that CI does not run.

| Failure | Cause | Fix |
|---|---|---|
| sndr 59.3 to 60.9 dB at the three corners | Flicker and channel noise of OTA1's folding sinks, at W/L of 6 to 18 and L = 1 um, sampled by integrator 1 | Sinks at a large overdrive and 4 um long, integrator 1 chopped at half the clock rate |
| sndr bench stopped at two crossing corners | Sampled-gain windows inside the common-mode start-up of the fixture, which begins from an operating point without a CMFB state | Windows 20 clocks later |

## 16. Integrator 1 at twice the capacitance, and the model's effects from transistor runs

The SNDR of section 15 passed the 70 dB row by about 1 dB on one noise seed,
with the chopper assumed and the held-sample kicks of section 12.7 left
out. This section gives the runs that took each effect from the
transistors, the larger integrator 1, and the SNDR over eight seeds.

### 16.1 Kicks into the held TIA sample

The held-sample record of section 12.7 was rerun in copies of the sampled-gain
deck of the sndr bench at tt, held at -100 nA for 200 clocks, with the
modulator's and the TIA's inner nodes saved (chopper controls, o1, o2, the
comparator's latch nodes, VCM, the TIA's inputs and outputs). Clocks 40 to
200 were read. The runs differ only in the simulator's settings.

| Run | Real time | Held-sample spread | Move with the previous decision | Rms left | Late decisions |
|---|---|---|---|---|---|
| default tolerances, no step limit | 3 min 19 s | 274 uV | 22 uV | 273 uV | 4 in 200 clocks |
| default tolerances, 10 ns step limit | 6 min 26 s | 34 uV | 35 uV | 3.6 uV | none |
| reltol 1e-5, 2 ns step limit | 31 min 6 s | 35 uV | 35 uV | 3.5 uV | none |

In the first run the kicks were there: at 245.14 us the held sample was
3.2 mV off and fell back over five clocks. The saved nodes showed the path.
About 976 ns after it had decided, late in ph2, the comparator's StrongARM
latch (la, lb) flipped from one rail to the other within a single 21 ns
time step, while its clock stayed high and its inputs were steady. BS
followed, the feedback capacitor Cd1 was switched to the other rail at the
end of ph2, and integrator 1 could not settle before ph2 ended. Cs1 kept
about 90 mV, which it dumped into the TIA output at the next ph1. A fully
regenerative latch with its clock high has no physical way to flip, and both
tighter runs show no late decision and no kick in the same 200 clocks, so
the kicks are numerical. The decks that take held samples now limit the
time step to 10 ns. The whole-channel benches (chain, codestep, agree) keep
the default step control. Their rows judge counts over 256 clocks or more,
in which one such flip moves the density by at most one count in 256.

What remains is deterministic. The held sample moves with the two decisions
fed back before it (61 and 7 uV at tt, 285 and 32 uV at ss_cold), because the
TIA has not fully recovered from the Cs1 charge of the clock before. A move
with the previous decisions acts as a small change of the feedback level
(0.04 % of FS at tt), so the model carries it as such: the sndr bench fits
the held samples of its two windows against the two earlier decisions
(python/isasigma/model.py, held_steps), the channel adds the fitted steps to
v, and the rms left (2 to 5 uV at the three corners) is carried as white
noise at v (held_pa, 0.5 to 1.0 pA). A first version fitted one decision
only, and carried 30 uV at ss_cold as noise (6.1 pA), which was the second
decision's share.

### 16.2 Chopper read from the transistor run

The sndr bench's sampled-gain run saves the chopper controls chs and chx and
ph2. In each ph2 of its two windows (44 clocks), the state is +1 where only
the straight switches are on for the whole phase, -1 where only the crossed
ones are, and 0 otherwise. The model takes the shortest period that repeats
over the record and moves OTA1's sampled density by it (chopped), so a
toggle that does not toggle leaves the noise unchopped. A state of 0, a
record that does not repeat, or a break-before-make gap of zero or less
gives no chopping.

The first run read the gap at mid-rail as -0.05 ns: the break-before-make
pair took its feedback from the other NOR's output, and the drivers' edges
crossed at mid-rail. Each NOR of the pair now takes the other side's driven
control (chx, chs), so a set of switches turns on only after the other
set's gate has fallen. The gap is now 0.25, 0.38 and 0.20 ns at tt, ss_cold
and ff_hot, and every one of the 44 transfer phases holds one clean state,
with a period of two clocks.

The planted fault tests/faults/chopper_slave_on_master_phase.patch clocks the
toggle's slave latch on the master's phase. In a copy of the tree with it
applied, `signoff sim signoff/isasigma.toml sndr --corner ff_hot` read no
clean transfer phase in 44, took OTA1's noise unchopped (19.65 pA against
7.63 pA) and gave 68.10 dB.

### 16.3 Fixtures as drawn

The TIA noise run of the sndr bench loads the TIA outputs with the drawn Cs1
(the MIM units of spice/dsm.spice, at the corner's capacitance) in place of
an ideal 14 pF. The noise bench carries the same units, and a test holds the
two equal. The OTA1 noise run holds the OTA pair behind its chopper's
switches, set in one state, so their channel noise is counted. tia_loop
keeps ideal capacitors for Cs1, because its runs take them out with alter;
they are 28.8 pF a side, the drawn value at typical.

### 16.4 Integrator 1 scaled

Cs1, Cd1 and Ci1 are each two units of the former capacitors (28.8, 2.56 and
57.6 pF a side), so FS and both loop gains stay. OTA1 is two instances of
the OTA in parallel (subcircuit ota_chopped in spice/dsm.spice, with the
chopper), fed 24 uA by the bias block (its mirror is 9.6 units), so each
OTA runs as before and the pair has twice the gm for twice the load. Every
switch of integrator 1 (sampling, transfer, feedback, chopper, reset) is
twice as wide, which keeps each time constant. The decoupling capacitor of
VCM in the modulator is 10 pF instead of 5 pF, for the twice larger
sampling charge. Integrator 2 is unchanged. The channel's power at tt rose
from 0.703 to 0.937 mW (chain bench in the clean-clone CI run of commit
18200d8), against 1.1 mW, and its density error at code 32 from 0.0039 to
0.0078.

The table gives the block figures after the change.

| Figure | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| integrator_pm (deg) | 98.8 | 103.7 | 93.7 | `signoff sim signoff/isasigma.toml integ_loop --corner C` |
| integrator_cm_pm (deg) | 87.1 | 77.4 | 86.9 | same |
| tia_pm (deg) | 78.6 | 81.3 | 74.9 | `signoff sim signoff/isasigma.toml tia_loop --corner tt,ss_cold,ff_hot` |
| tia_cm_pm (deg) | 68.3 | 74.6 | 64.1 | same |
| sampled gain g_s | 0.9914 | 0.9866 | 0.9926 | sndr |

### 16.5 SNDR over eight seeds

The sndr bench runs the model at eight fixed noise seeds (1 to 8) and
prints each, their mean and the worst, which is sndr_db. The losses and
noise sources are each taken out at the worst seed. The table gives
`signoff sim signoff/isasigma.toml sndr --corner C -j 1`, run with the
10 ns step limit and a one-decision held fit, and below it the model rerun
from the same run's tables with the two-decision fit
(`python3 benches/sndr.py --tables RUN`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| TIA in band (pA) | 10.99 | 10.60 | 11.56 |
| aliased TIA (pA) | 2.81 | 2.47 | 3.45 |
| kT/C of Cs1 and Cd1 (pA) | 6.08 | 5.31 | 7.21 |
| OTA1, chopped (pA) | 6.68 | 6.30 | 7.63 |
| quantisation at the worst seed (pA) | 6.43 | 5.84 | 8.34 |
| sndr_db, worst of eight, one-decision fit | 72.44 | 72.00 | 71.19 |
| sndr_mean_db, one-decision fit | 72.92 | 72.99 | 72.08 |
| held noise, two-decision fit (pA) | 0.58 | 0.98 | 0.53 |
| sndr_db, worst of eight, two-decision fit | 72.19 | 72.89 | 71.37 |
| block simulations (block_seconds) | 210 s | 206 s | 211 s |

The crossings were run with `make model-crossings CROSSINGS_JOBS=3`
(12 min 23 s, one-decision fit, build/model/sndr_crossings.csv), and the
model was rerun from each run's tables with the two-decision fit.

| Crossing corner | worst of eight, one-decision fit | worst of eight, two-decision fit | mean, two-decision fit |
|---|---|---|---|
| ss_cold_typical_rc | 71.62 | 71.77 | 72.50 |
| ff_hot_low_supply | 71.25 | 71.31 | 72.08 |
| ss_cold_low_rc | 69.94 | 70.36 | 71.02 |
| ff_hot_high_rc | 73.33 | 73.51 | 74.23 |
| ff_cold | 70.91 | 71.00 | 71.42 |
| ss_hot | 73.02 | 73.44 | 73.98 |

The target of at least 71.0 dB on the worst of eight seeds is met at the
three corners of the specification, where the project goal on spec.sndr
now holds it, and at five of the six crossings. It is missed at
ss_cold_low_rc (70.36 dB), where the low resistor corner sets Rf to 163 kOhm,
so every noise after the TIA counts 34 % more at the input than at ss_cold.
There the TIA gives 12.6 pA and the sources after it 14.5 pA together.
Two attempts are
recorded: integrator 1 at twice its capacitance (69.94 dB) and the held
error carried as the deterministic move it is (70.36 dB). A third integrator
scale would pass the 1.1 mW power row, as the plan found, and the TIA's own
noise is fixed by Rf. The miss stands in signoff/pending.

### 16.6 Failures met

| Failure | Cause | Fix |
|---|---|---|
| The held TIA sample was kicked by up to 3.2 mV once in about 50 clocks | The comparator's latch flipped within one 21 ns time step late in ph2, a numerical event | 10 ns step limit in the sampled-gain run |
| The chopper's controls crossed at mid-rail with no gap | The break-before-make pair took its feedback from the NOR outputs, ahead of the drivers | Feedback from the driven controls |
| The sndr bench could not build the OTA fixtures | The OTA decks did not include spice/dsm.spice, where the chopped pair is defined | Include it |
| A planted Cs1 fault would have crashed the bench instead of failing its row | A consistency check of the TIA fixture's Cs1 against the modulator's | The noise deck of the sndr bench takes Cs1 from the modulator's netlist, and a unit test holds the noise bench to it |
| Held noise of 6.1 pA at ss_cold | The held samples were fitted against one earlier decision, so the second decision's move was counted as noise | Fit against two earlier decisions |
| The planted Cs1 fault was not counted as caught in the clean-clone CI run of commit 18200d8 | With the fault at ff_hot, the comparator's latch flipped numerically 981 ns after its decision even with the 10 ns step limit, the TIA output was kicked by 4 mV inside the low sampled-gain window, and the bench refused the window instead of giving a figure | Not mended in the bench. At tt and ss_cold the same fault gave 58.71 and 60.59 dB. In the clean-clone CI run of commit fa75a80, with integrator 2 on a late phase from an RC (section 17), the faults check counted the fault as caught. In that of commit d45d4a4, with the late phase from inverters, the same fault gave 58.59 and 60.09 dB at tt and ss_cold, and at ff_hot the bench refused a window whose held samples drifted by 1.08 mV; the fault stands again as a listed miss in signoff/pending, and that run's waveforms were not examined |

### 16.7 Run times

In the clean-clone CI run of commit 18200d8 (`.ci/run`, 8 cores, 52 min in
all) the whole-channel benches took 30.3 to 31.6 min a corner (chain), 33.3
min (agree) and 12.8 to 14.0 min (codestep), against 12.1 to 12.7 min for
the chain before. Runs of the sampled-gain deck of section 16.1 for 200
clocks, side by side on the same machine, put the cost of the change
apart: 210 s for the modulator before, 257 s with the OTA pair and the
doubled switches, and 282 s with the new break-before-make pair as well,
with 29,323, 30,806 and 31,323 time points. The redrawn core adds 22
devices. A single OTA of twice the widths in place of the pair took 18 %
less time than the pair in an earlier side-by-side run, and is the first
step to take back. Every figure of that CI run met its row, and its only
failure was the Cs1 fault above.

## 17. Integrator 2 on a late phase, and integrator 1's charge in each chopper state

OTA1's chopper swaps at the start of ph1, and its break-before-make gap
leaves o1 and the summing nodes of integrator 1 floating for about 0.3 ns.
Nothing that moves with the last decision may reach o1 then. Integrator 2
therefore samples o1 and shorts the plates of Cd2 on a late phase, ph1l,
which rises 5.1, 6.4 and 8.8 ns after ph1 at ff_hot, tt and ss_cold, 4.3
ns or more after the last edge of the chopper's controls, and falls 0.15
to 0.36 ns after ph1, 0.6 to 1.0 ns after ph1e and 1.1 to 3.0 ns ahead of
ph2. ph1l is a NAND of ph1 and ph1 through four inverters of 2 um long
devices, and an inverter. Bottom-plate sampling is kept, because b2 still
leaves VCM with ph1e before a2 leaves o1. The figures above come from
runs of the TIA and the modulator from their DC point under +100 nA for
64 clocks, with the phases and the chopper's controls saved at the three
corners, at reltol 1e-4 with a 10 ns
step limit, read at mid-rail.

### 17.1 Feedback run of the model

The sndr bench runs the TIA and the modulator from their DC point under a
sine of 100 nA and 64 clocks, at reltol 1e-4 with a 10 ns step limit
(benches/sndr.py, simulate_feedback). At each clock from 16 to 64 it reads,
5 ns before ph2, the voltage on Ci1, the sample held on Cs1 and the output
of integrator 1, then the decision fed back in that ph2 and the chopper
state of that ph2. The charge that Ci1 gathers over each clock, over Cs1,
is fitted (python/isasigma/model.py, feedback_fit) to

    e0 + g v - FS' s + l y1 + c (e_c + e_cs s + l_c y1')

where y1' is integrator 1's output after the clock, once the chopper has
swapped. The model adds e0, FS - FS', e_c, e_cs and l_c to integrator 1's
step, with c from the chopper pattern of the sampled-gain run. g and l are
printed only, because the sampled gain and the OTA's DC transfer already
carry them. Without eight clocks in each chopper state the terms of c are
left at zero. The table gives `signoff sim signoff/isasigma.toml sndr
--corner C -j 1` on the circuit as drawn now.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| e_cs, step of the chopper state (uV) | -0.04 | 0.20 | -0.64 |
| l_c, leak of the chopper state (ppm) | -59 | 6 | -147 |
| FS - FS', change of the feedback level (uV) | 20.1 | 99.6 | 140.3 |
| rms left by the fit (uV) | 2.6 | 2.5 | 2.9 |
| sndr_db, worst of eight seeds | 72.38 | 73.30 | 71.60 |
| sndr_mean_db | 73.03 | 73.73 | 71.99 |
| without the chopper terms (dB) | 71.92 | 73.04 | 71.53 |
| block simulations (block_seconds) | 907 s | 911 s | 847 s |

The runs were made three at a time beside a whole-channel run and three
shorter transient runs on the 8-core machine, so the block times are
longer than alone. With the chopper terms taken out the worst seed moves
by 0.07 to 0.46 dB, less than the spread of the eight seeds at each
corner (0.8 to 1.2 dB).

With integrator 2 on ph1, as before, the same bench gave e_cs of -136.8,
-75.8 and -162.9 uV, l_c of -286, 39 and -512 ppm, and 65.42, 69.33 and
63.64 dB, against 72.24, 72.87 and 71.75 dB without the chopper terms. At
the default reltol of 1e-3 the feedback run read e_cs at tt a quarter low
(-102.5 uV) with four times the rms left (27.8 uV).

The planted fault tests/faults/integrator2_on_ph1.patch puts integrator 2's
sampling switches and the short of Cd2 back on ph1 and ph1b.

### 17.2 Whole-channel sine records

`make sine-records` runs benches/records.toml at tt and ff_hot, out of CI.
The bench (benches/sine.sp) runs the top cell on transistors, with the
extracted core, from a 10 us supply ramp, with RST and code 32 through
kit buffers (sky130_fd_sc_hd__buf_2), BS read by a kit flip-flop
(sky130_fd_sc_hd__dfxtp_1), RST released 24 clocks after the clock starts
and 64 clocks dropped. Its input is a -6 dBFS sine of 3 cycles in 2048
bits, and it runs at reltol 1e-4 with a 100 ns step limit. SNDR is taken
over the 2048 bits with a Hann window, over bins 1 to 8 (250 Hz to 2 kHz),
the sine owning its bin and one on each side, and the bench refuses a
record in which BS changed more than 100 ns after the fall of ph1e. The
transient is noiseless, so the figure holds quantisation, distortion and
the errors of the loop, and no device noise. The ideal loop with the same
record and estimator is printed beside it.

The table gives the records of the circuit with integrator 2 on ph1
(`signoff sim benches/records.toml sine --corner C -j 1`, 3 h 25 min at tt
and 3 h 18 min at ff_hot on one core each, read by benches/sine_post.py).

| Figure | tt | ff_hot |
|---|---|---|
| sndr_db | 67.32 | 60.78 |
| ideal loop, same record and estimator (dB) | 76.70 | 80.15 |
| signal against the design transfer (dBFS) | -6.15 | -7.08 |
| late decisions | 0 | 0 |
| flip-flop misses | 0 | 4 |

The same records of the circuit as drawn now, with integrator 2 on ph1l,
were started with `make sine-records` beside the clean-clone CI run of
commit d45d4a4 and had not finished 4 h later, when this was
written. So no sine record of the late phase is given here, and the row
stands in signoff/pending.

### 17.3 Crossings

`make model-crossings CROSSINGS_JOBS=3` (39 min 32 s, beside two sine
records and a chain run) ran the sndr bench at the six crossings of
benches/crossings.toml, and the table gives its figures.

| Crossing corner | e_cs (uV) | l_c (ppm) | sndr_db, worst of eight | mean | without the chopper terms |
|---|---|---|---|---|---|
| ss_cold_typical_rc | -0.19 | 4 | 71.98 | 72.62 | 71.93 |
| ff_hot_low_supply | 0.04 | -86 | 71.49 | 72.15 | 71.94 |
| ss_cold_low_rc | 0.12 | 8 | 70.84 | 71.35 | 70.29 |
| ff_hot_high_rc | -0.54 | -88 | 73.62 | 74.16 | 73.41 |
| ff_cold | 0.12 | -140 | 70.74 | 71.34 | 70.76 |
| ss_hot | -0.09 | -18 | 73.36 | 74.13 | 72.90 |

Every crossing meets the row of 70 dB, and two miss the project's target of
71.0 dB on the worst seed, ss_cold_low_rc and ff_cold. The chopper terms
move SNDR there by 0.55 and 0.02 dB, less than the spread of the eight
seeds (1.20 and 1.11 dB), so the misses come from the spread of the
quantisation pattern and the noise, as in section 16.5, and they stand in
signoff/pending.

### 17.4 Failures met

| Failure | Cause | Fix |
|---|---|---|
| The channel on transistors gave 67.32 dB at tt and 60.78 dB at ff_hot in the sine records, and the model with integrator 1's charge from the feedback run 65.42, 69.33 and 63.64 dB | Integrator 2 sampled o1 and shorted the plates of Cd2 from the start of ph1, while OTA1's chopper swapped and its break-before-make gap left o1 and the summing nodes floating. In a copy of the sampled-gain deck at tt with the inner nodes saved, the short pulled b2 by 0.21 V and a2, which was on o1, by 0.20 V, and the summing node on the side of the last decision dipped by 0.19 V. Split into the transfer and the rest of the clock, the transfer held no term of the chopper state (under 0.1 uV) and the rest -138 uV times the decision. With the short alone on an ideal clock 200 ns late that term fell to 0.1 uV, and with the sampling switches late too l_c fell from -220 to -40 ppm at tt and from -480 to -140 ppm at ff_hot | Integrator 2 on the late phase ph1l |
| The benches could not show that fault | The model carried the chopper as a sign pattern on OTA1's noise only, no run measured what integrator 1 gathers in each chopper state, and no bench passed a sine through the transistor channel | Feedback run in the sndr bench, and the sine records |
| A first mend, the chopper swap itself delayed by an RC and a Schmitt trigger, could not be simulated reliably | The Schmitt trigger regenerated within one time step, and ngspice stepped over about half of the swaps in 1 ns steps, so the break-before-make gap read 22 ps instead of 330 ps and the model took OTA1's noise unchopped at tt. A 3 ns step limit or trtol = 1 still missed 2 and 4 swaps in 29, at 1.5 and 1.9 times the run time. A wiring of it that clocked the toggle on the delayed clock, whose complement lagged, missed swaps outright | Dropped. The swap stays on the clock edge, where the source's breakpoint makes the simulator resolve it, and integrator 2 moves instead |
| The sine record read 53.8 dB at tt and 25.7 dB at ff_hot in its first form | Bin 1 held the leakage of a record that does not repeat exactly, because removing the mean zeroes bin 0 under the Hann window. At ff_hot the kit flip-flop kept a one at 4 edges where BS had been low for 975 ns | The noise is averaged from bin 2 up, and the record reads BS at the rising edges and counts the flip-flop's misses apart. The misses were not examined further |
| The sndr bench timed out after 20 minutes | The feedback run added 6 to 12 minutes beside other runs | Time-out of 40 minutes, 75 for agree |
| The chain bench gave no figure within its 50 minutes at any corner in the clean-clone CI run of commit fa75a80, where ph1l came from ph1 through 200 kOhm and 1 pF | The late phase made the whole channel slower to simulate. Side by side, a 72-clock run of the whole channel at tt took 185 to 197 s before the late phase and 222 to 232 s with it | ph1l from four inverters of 2 um long devices, a delay set by devices with no slow edge at the NAND, 5 to 9 ns after ph1; the KLU solver in the chain and codestep benches (162 s against 177 s before the late phase, side by side); time-outs of 100 minutes for chain and agree and 45 for codestep. The chain run at tt then took 43 min beside six other runs, and 46.5 to 49.6 min a corner in the clean-clone CI run of commit d45d4a4 |
