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

All figures below come from one run of `signoff run signoff/isasigma.toml`
(through `make check` on a clean clone), on the schematic netlists with
estimated wire loads. No layout is drawn yet, and the model rows are not
built. The verdict of that run was SIGNOFF OPEN, with every failure on the
pending list.

| Row | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_tt, density error at code 32 | chain | at most 0.02 at tt | 0.0039 | | |
| function, density error at code 32 | chain | at most 0.05 | 0.0039 | 0.0291 | 0.0160 |
| power | chain | at most 1.1 mW at tt | 0.716 mW | (0.635 mW) | (0.826 mW) |
| noise, 10 Hz to 2 kHz at 85 C, worst of codes 0, 31, 63 | noise | at most 14 pA | 10.71 pA | 10.04 pA | 11.65 pA |
| pedestal_range | dacspan | at least 75 nA | 118.3 nA | 94.2 nA | 145.7 nA |
| pedestal_range_mismatch, worst of 30 samples | dacspan | at least 75 nA | 116.6 nA | 92.6 nA | 143.9 nA |
| residual, worst of five pedestals | trim | at most 6 nA | 1.87 nA | 1.59 nA | 1.70 nA |
| tia_pm, worst of codes and Cs1 load | tia_loop | at least 55 deg | 79.7 deg | 82.2 deg | 76.5 deg |
| tia_cm_pm | tia_loop | at least 45 deg | 69.5 deg | 75.9 deg | 65.3 deg |
| integrator_pm, worse OTA | integ_loop | at least 45 deg | 100.9 deg | 103.2 deg | 95.0 deg |
| integrator_cm_pm, worse OTA | integ_loop | at least 45 deg | 90.1 deg | 74.5 deg | 88.2 deg |
| startup, both supply ramps | startup | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 |
| sndr, agreement, cal_* | | | not built | | |

Power at ss_cold and ff_hot is printed by the bench and held to no limit.
The densities of the chain bench at tt were 0.3711, 0.5000 and 0.6250
against the design values 0.3750, 0.5000 and 0.6250 at -100, 0 and +100 nA.
At ss_cold and ff_hot the design transfer uses the nominal Rf of 200 kOhm,
so the resistor corner shows as a gain error (Rf is about 221 kOhm and
176 kOhm there). The search in the trim bench is written in its Python
script and stands in for the calibration logic, which is not built yet.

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
installs what it uses and runs `make check`. CI_TIME_TEXT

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
