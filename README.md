# Isasigma

Isasigma converts the current of an optical dust sensor's photodiode into a
1-bit stream for a microcontroller, on SKY130 at 1.8 V. A fully differential
transimpedance amplifier (TIA) feeds a second-order switched-capacitor
delta-sigma modulator clocked at 512 kHz, and the microcontroller decimates
the stream by 128 to a 2 kHz band. The DC pedestal that the light source
throws on the photodiode is cancelled by a 6-bit offset DAC embedded in the
TIA's input stage, so the cancellation adds no shot noise. A calibration
sequencer in SystemVerilog searches the DAC code with the light source on.
The datasheet (doc/datasheet.md) describes the IP as built.

## 1. Block diagram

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

The TIA core tia_amp, with the amplifier, its common-mode loop and every DAC
segment, is drawn (layout/tia_amp.py) and every bench simulates it
extracted. The feedback network, the modulator and the bias block are
schematics. The sequencer is rtl/isasigma_cal.sv.

## 2. Ports

The top cell isasigma (spice/isasigma.spice) has the ports below. The
sequencer's ports are listed in the datasheet, section 2.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IINP, IINN | input | photodiode anode and cathode |
| CLK | input | modulator clock, 512 kHz |
| RST | input | high shorts both integrating capacitors, driven by the sequencer's hold output |
| D0 .. D5 | input | offset DAC code, D0 the LSB, driven by the sequencer's code output |
| BS | output | bitstream, valid at the rising edge of CLK |

The ones density follows d = 1/2 + (2 Rf I - Vos(code)) / (2 FS), where I is
the current into IINP, Rf = 200 kOhm and FS = (Cd1/Cs1) VDD = 160 mV at 1.8 V.
RST is held high from power-up until the TIA has settled, and for 8 clocks
after every code change, so the modulator restarts from zero state.

## 3. Results

The figures below come from one run of `.ci/run` on a clean clone of commit
d45d4a4 (`make check`, which runs `signoff run signoff/isasigma.toml` and
then `signoff run signoff/tia_amp.toml`). The tree differs from it only in
documents and the pending list. The TIA core tia_amp is simulated
extracted from its layout in every transistor bench of both
configurations, with the schematic feedback network, modulator and bias
block around it. signoff labels the channel's rows "met on the schematic",
because every bench there also holds schematic blocks. SNDR comes from the
model, whose parameters come from block simulations at the same corner,
including the charge that integrator 1 gathers in each chopper state, and
is the worst of eight fixed noise seeds. In that run every row of the
channel was met, the project goal of at least 71.0 dB SNDR at every corner
held, and five of the six planted faults of the channel were caught. The
sixth, Cs1 at a tenth of its area, failed the sndr row at tt and ss_cold,
but at ff_hot the bench refused a window whose held samples drifted, so it
is not counted as caught. It had left the pending list after the run of
commit fa75a80 counted it as caught, so that run ended SIGNOFF FAIL, after
125 min 16 s, and signoff stopped before the core's configuration. The
fault now stands again as a listed miss in signoff/pending (design notes,
section 16.6). On the same clone, `signoff run signoff/tia_amp.toml` then
ended SIGNOFF PASS in 109 s. On a clean clone of commit d45d4a4 with the
pending list of this tree, `signoff run signoff/isasigma.toml --only
faults` gave no verdict on the faults, because its own clean run of the
specification, which it makes first, had not finished within signoff's
60-minute time-out; so no whole CI run has yet ended on this tree.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| sndr, -6 dBFS, 2 kHz band, worst of eight seeds (model) | sndr | at least 70 dB | 72.38 dB | 73.30 dB | 71.60 dB |
| sndr_stretch (gates nothing) | sndr | at least 74 dB | missed | missed | missed |
| goal on spec.sndr (project) | sndr | at least 71 dB | 71.60 dB, the worst corner | | |
| noise, 10 Hz to 2 kHz at 85 C, worst of codes 0, 31, 63 | noise | at most 14 pA | 10.71 pA | 10.04 pA | 11.65 pA |
| pedestal_range | dacspan | at least 75 nA | 118.3 nA | 94.3 nA | 145.7 nA |
| pedestal_range_mismatch, worst of 30 samples | dacspan | at least 75 nA | 116.0 nA | 92.3 nA | 142.8 nA |
| residual, worst of five pedestals | trim | at most 6 nA | 1.80 nA | 1.47 nA | 1.70 nA |
| residual_mismatch, worst of 30 samples (project row) | trim | at most 6 nA | 2.11 nA | | |
| tia_pm, worst of codes and Cs1 load | tia_loop | at least 55 deg | 78.5 deg | 81.3 deg | 74.9 deg |
| tia_cm_pm | tia_loop | at least 45 deg | 68.0 deg | 74.2 deg | 63.9 deg |
| power | chain | at most 1.1 mW at tt | 0.937 mW | | |
| function_tt, density error at code 32 | chain | at most 0.02 at tt | 0.0039 | | |
| function, density error at code 32 | chain | at most 0.05 | 0.0039 | 0.0135 | 0.0160 |
| agreement, model against transistors | agree | at most 0.02 at tt | 0.0039 | | |
| integrator_pm, worse OTA | integ_loop | at least 45 deg | 98.8 deg | 103.7 deg | 93.7 deg |
| integrator_cm_pm, worse OTA | integ_loop | at least 45 deg | 87.1 deg | 77.4 deg | 86.9 deg |
| startup, worst of seven supply cases against a forced-start copy | startup | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 |
| codestep_recovery, worst of seven steps (project row) | codestep | at most 32 clocks | 0 | 0 | 0 |
| cal_bench, failures of the logic's bench | cal_bench | 0 | 0 | | |
| cal_reset, outputs unknown after reset | cal_bench | 0 | 0 | | |
| cal_slack, worst setup and hold at three Liberty corners | cal_flow | at least 0 ns | 0.142 ns | | |
| cal_violations, routing DRC and antenna | cal_flow | 0 | 0 | | |

The 74 dB stretch goal is missed at every corner, as the plan expected at
ff_hot, because the feedback resistors and the sampling noise alone exceed
its budget there. The model's noise figures are estimates from .noise,
because ngspice has no periodic noise analysis. The model takes the
chopper of the first integrator and the error of the held TIA sample from
transistor runs at the corner. A codestep_recovery of 0 means that the
running count of ones tracked the density predicted by the settled TIA
output from the first decision after RST fell. Outside CI, the worst of
eight seeds at the six corner crossings is 71.49 to 73.62 dB except at
ss_cold_low_rc and ff_cold, where it is 70.84 and 70.74 dB, short of the
project's 71.0 dB (design notes, section 17.3, and signoff/pending). The
whole channel on transistors under a -6 dBFS sine (`make sine-records`,
out of CI) gave 67.32 dB at tt and 60.78 dB at ff_hot with integrator 2
on ph1; its records on the circuit as drawn were not finished (design
notes, section 17.2, and signoff/pending). The calibration logic
(rtl/isasigma_cal.sv) runs in Icarus against the model in every bench that
picks a code, trim included, and the trim bench reads the residual on the
transistors at the code that the logic chose. The datasheet gives every
figure with its source, and the design notes (doc/design_notes.md) give the
runs behind each block, the corner crossings and the records too long for
CI.

## 4. Use

The project needs `signoff`, the sign-off command installed on the design
machine. `signoff` judges every row of the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure stands on the pending list (signoff/pending), which CI
prints. Besides it the project needs ngspice, Magic, Netgen and KLayout, the
SKY130 kit under PDK_ROOT, Icarus Verilog, Yosys, OpenROAD and the
OpenROAD flow scripts under FLOW_HOME, a Python with the klayout module for
the layout script (PYTHON_EXE, /opt/eda/bin/python3 by default), and
Python 3 with the packages of requirements.txt (NumPy, pytest, cocotb and
matplotlib).

| Command | What it runs |
|---|---|
| `make sim` | the whole channel at the typical corner (bench chain), printing the three densities and the power |
| `make cal` | the calibration logic's cocotb bench in Icarus, outside signoff |
| `make layout` | the layout script, which writes build/gds/tia_amp.gds |
| `make layout-png` | the layout picture doc/tia_amp_layout.png |
| `make check` | the unit tests, then the layout, then `signoff run` on every configuration in signoff/ |
| `make model-records` | the sndr bench at three corners, SNDR against input level and the output spectrum (build/model) |
| `make datasheet` | the datasheet's plots in doc/plots, from the benches it runs and the model's records |
| `make crossings` | the shortest bench of each block at the corner crossings (benches/crossings.toml) |
| `make model-crossings` | the sndr bench at the corner crossings |
| `make sine-records` | the whole channel on transistors under a -6 dBFS sine, 2048 bits at tt and ff_hot, held to 70 dB (benches/records.toml, hours a corner) |

`make sim CORNER=ss_cold` runs another corner. CI runs `.ci/run`, which
installs what it uses and runs `make check`. On an 8-core machine the run of
section 3 took 125 min 16 s, longer than the 30 minutes that CI aims at. In it the
whole-channel benches took 46.5 to 49.6 minutes a corner (chain), 23.2 to
23.7 minutes (codestep) and 62.0 minutes (agree, which runs the chain at tt
once more), each on one core (signoff/pending). The records of `make
model-records`, `make model-crossings` and `make sine-records` are given in
the design notes, sections 15 to 17.

## 5. Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block |
| rtl/ | the calibration sequencer and its flow settings (rtl/flow) |
| layout/ | the layout script of the TIA core, its input-array arrangement, the IR-drop model of its wiring and its picture |
| benches/ | ngspice decks, command benches and their measurement scripts |
| python/isasigma/ | the model, the measurement code and the logic's cocotb harness |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | datasheet and its plots, design review, design notes, layout picture |
