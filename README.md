# Isasigma

Isasigma converts the current of an optical dust sensor's photodiode into a
1-bit stream for a microcontroller, on SKY130 at 1.8 V. A fully differential
transimpedance amplifier (TIA) feeds a second-order switched-capacitor
delta-sigma modulator clocked at 512 kHz, and the microcontroller decimates
the stream by 128 to a 2 kHz band. The DC pedestal that the light source
throws on the photodiode is cancelled by a 6-bit offset DAC embedded in the
TIA's input stage, so the cancellation adds no shot noise.

## 1. Block diagram

```
             Rf 200k, Cf 20p
            +-----/\/\-----+
   IINP ----| INP     OUTN |--+--------------+
     PD 50p |   tia_amp    |  Co 50p          | dsm: integ 1 -> integ 2 -> comp --> BS
   IINN ----| INN     OUTP |--+--------------+      feedback Cd1 to the rails
            +-----/\/\-----+                     clkgen <-- CLK 512 kHz
   D5..D0 --> offset DAC in the input array        RST --> shorts Ci1 and Ci2
   bias: IBTIA, IBOTA1, IBOTA2, VCM = VDD/2 --> tia, dsm
```

The TIA core tia_amp, with the amplifier, its common-mode loop and every DAC
segment, is drawn (layout/tia_amp.py) and every bench simulates it
extracted. The feedback network, the modulator and the bias block are
schematics.

## 2. Ports

The top cell isasigma (spice/isasigma.spice) has the ports below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IINP, IINN | input | photodiode anode and cathode |
| CLK | input | modulator clock, 512 kHz |
| RST | input | high shorts both integrating capacitors; driven by the calibration logic's hold output |
| D0 .. D5 | input | offset DAC code, D0 the LSB |
| BS | output | bitstream, valid at the rising edge of CLK |

The ones density follows d = 1/2 + (2 Rf I - Vos(code)) / (2 FS), where I is
the current into IINP, Rf = 200 kOhm and FS = (Cd1/Cs1) VDD = 160 mV at 1.8 V.
RST is held high from power-up until the TIA has settled, and for at least
4 clocks after every code change, so the modulator restarts from zero state.

## 3. Results

All figures below come from one run of `.ci/run` on a clean clone of this
tree (`make check`, which runs `signoff run signoff/isasigma.toml` and then
`signoff run signoff/tia_amp.toml`). The TIA core tia_amp is simulated
extracted from its layout in every bench of both configurations, with the
schematic feedback network, modulator and bias block around it. signoff
labels the channel's rows "met on the schematic", because every bench there
also holds schematic blocks. The channel ended SIGNOFF OPEN, with only the
rows of the model and the calibration logic (sndr, agreement, cal_*)
failing, all on the pending list. The drawn core ended SIGNOFF PASS (DRC
clean in the kit's KLayout deck and in Magic's full rules, LVS match, noise
and tia_pm on the extracted core, layout fault caught).

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt, density error at code 32 | chain | at most 0.02 at tt | 0.0039 | | |
| function, density error at code 32 | chain | at most 0.05 | 0.0039 | 0.0135 | 0.0121 |
| power | chain | at most 1.1 mW at tt | 0.715 mW | (0.633 mW) | (0.826 mW) |
| noise, 10 Hz to 2 kHz at 85 C, worst of codes 0, 31, 63 | noise | at most 14 pA | 10.71 pA | 10.04 pA | 11.65 pA |
| pedestal_range | dacspan | at least 75 nA | 118.3 nA | 94.3 nA | 145.7 nA |
| pedestal_range_mismatch, worst of 30 samples | dacspan | at least 75 nA | 116.1 nA | 92.2 nA | 143.4 nA |
| residual, worst of five pedestals | trim | at most 6 nA | 1.80 nA | 1.47 nA | 1.69 nA |
| residual_mismatch, worst of 30 samples (project row) | trim | at most 6 nA | 2.37 nA | | |
| tia_pm, worst of codes and Cs1 load | tia_loop | at least 55 deg | 79.7 deg | 82.1 deg | 76.4 deg |
| tia_cm_pm | tia_loop | at least 45 deg | 68.3 deg | 74.6 deg | 64.1 deg |
| integrator_pm, worse OTA | integ_loop | at least 45 deg | 100.9 deg | 103.2 deg | 95.0 deg |
| integrator_cm_pm, worse OTA | integ_loop | at least 45 deg | 90.1 deg | 74.5 deg | 88.2 deg |
| startup, four supply cases | startup | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 |
| codestep_recovery, worst of three steps (project row) | codestep | at most 32 clocks | 4 | 4 | 4 |
| sndr, agreement, cal_* | | | not built | | |

Power at ss_cold and ff_hot is printed by the bench and held to no limit.
The chain bench holds RST from power-up for 24 clocks and then counts 256
clocks at each of -100, 0 and +100 nA. Its densities at tt were 0.3750,
0.4961 and 0.6250 against the design values 0.3750, 0.5000 and 0.6250. At
ss_cold and ff_hot the design transfer uses the nominal Rf of 200 kOhm, so
the resistor corner shows as a gain error. The bench measures a replica of
the feedback resistor (219.1 kOhm at ss_cold, 180.1 kOhm at ff_hot), and
against that resistance the worst window error was 0.0039 at tt and ff_hot
and 0.0076 at ss_cold. The codestep bench steps the code 0 to 32, 63 to 31
and 31 to 32 with a reset pulse of 4 clocks, and the modulator recovered as
soon as RST fell. The search in the trim bench is written in its Python
script and stands in for the calibration logic, which is not built yet. The
design notes (doc/design_notes.md) give the runs behind each block and the
corner crossings, which are run outside CI.

## 4. Use

The project needs `signoff`, the sign-off command installed on the design
machine, besides ngspice, Magic, Netgen and KLayout, the SKY130 kit under
PDK_ROOT, a Python with the klayout module for the layout script
(PYTHON_EXE, /opt/eda/bin/python3 by default) and Python 3 with NumPy and
pytest (requirements.txt). `signoff` judges every row of the specification.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands on the pending list (signoff/pending),
which CI prints.

| Command | What it runs |
|---|---|
| `make sim` | the whole channel at the typical corner (bench chain), printing the three densities and the power |
| `make layout` | the layout script, which writes build/gds/tia_amp.gds |
| `make layout-png` | the layout picture doc/tia_amp_layout.png |
| `make check` | the unit tests of the measurement code, then the layout, then `signoff run` on every configuration in signoff/ |
| `make crossings` | the shortest bench of each block at the corner crossings (benches/crossings.toml), outside CI |

`make sim CORNER=ss_cold` runs another corner. CI runs `.ci/run`, which
installs what it uses and runs `make check`. On an 8-core machine that run took 16 min
46 s, of which 911 s were the channel's benches and 45 s its fault run, and
about a minute the drawn core's configuration. The chain bench takes 12 to
13 minutes a corner on one core and the codestep bench 5 to 6 minutes.

## 5. Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block |
| layout/ | the layout script of the TIA core and its picture |
| benches/ | ngspice decks and their measurement scripts |
| python/isasigma/ | measurement code |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | unit tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | design review, design notes and the layout picture |
