* ============================================================================
* dsm.spice : second-order switched-capacitor delta-sigma modulator
* ============================================================================

.subckt dsm VDD VSS INP INN VCM IBIAS1 IBIAS2 CLK RST BS

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
xclk    VDD VSS CLK ph1 ph1e ph2 ph2e ph1b ph1eb ph2b ph2eb clkgen

* ----------------------------------------------------------------------------
* Integrator 1
* ----------------------------------------------------------------------------
* The p path sums at the OTA's INN, so OUTP rises with INP. The input
* plates return to VCM in ph2, which also sets the OTA input common mode.
* The feedback plates are shorted in ph1 and then switched to opposite
* rails, so the two halves draw no net charge from VCM.
xota1   VDD VSS v1p v1n o1p o1n VCM IBIAS1 ph1 ph2 chs chsb chx chxb ota_chopped

* sampling
xs1i1n  a1p    ph1    INP    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ wide, settles Cs1 in ph1 at ss_cold
xs1i1p  a1p    ph1b   INP    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1i2n  a1n    ph1    INN    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1i2p  a1n    ph1b   INN    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1c1n  b1p    ph1e   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1c1p  b1p    ph1eb  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1c2n  b1n    ph1e   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1c2p  b1n    ph1eb  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1dn   d1p    ph1    d1n    VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1dp   d1p    ph1b   d1n    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58

* charge transfer
xs1a1n  a1p    ph2    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1a1p  a1p    ph2b   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1a2n  a1n    ph2    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1a2p  a1n    ph2b   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1v1n  b1p    ph2e   v1p    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1v1p  b1p    ph2eb  v1p    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1v2n  b1n    ph2e   v1n    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1v2p  b1n    ph2eb  v1n    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58

* feedback to the rails
xs1r1   d1p    dhp    VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs1r2   d1p    dlp    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1r3   d1n    dhn    VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs1r4   d1n    dln    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* capacitors
xc1s1a  a1p    b1p    sky130_fd_pr__cap_mim_m3_1       w=84.7   l=84.7    $ Cs1 = 28.8 pF, two units, sampling noise
xc1s1b  a1p    b1p    sky130_fd_pr__cap_mim_m3_1       w=84.7   l=84.7
xc1s2a  a1n    b1n    sky130_fd_pr__cap_mim_m3_1       w=84.7   l=84.7
xc1s2b  a1n    b1n    sky130_fd_pr__cap_mim_m3_1       w=84.7   l=84.7
xc1d1a  d1p    b1p    sky130_fd_pr__cap_mim_m3_1       w=25.15  l=25.15   $ Cd1 = 2.56 pF, FS = 0.0889 VDD
xc1d1b  d1p    b1p    sky130_fd_pr__cap_mim_m3_1       w=25.15  l=25.15
xc1d2a  d1n    b1n    sky130_fd_pr__cap_mim_m3_1       w=25.15  l=25.15
xc1d2b  d1n    b1n    sky130_fd_pr__cap_mim_m3_1       w=25.15  l=25.15
xc1i1a  v1p    o1p    sky130_fd_pr__cap_mim_m3_1       w=119.85 l=119.85  $ Ci1 = 57.6 pF, gain 1/2
xc1i1b  v1p    o1p    sky130_fd_pr__cap_mim_m3_1       w=119.85 l=119.85
xc1i2a  v1n    o1n    sky130_fd_pr__cap_mim_m3_1       w=119.85 l=119.85
xc1i2b  v1n    o1n    sky130_fd_pr__cap_mim_m3_1       w=119.85 l=119.85

* ----------------------------------------------------------------------------
* Chopper clock
* ----------------------------------------------------------------------------
* A master-slave toggle clocked by ph1 halves the clock. RST clears the slave,
* so a run that starts from a DC point has a known chopper phase rather than
* a latch left at its metastable point.
xt1n    cm     ph1b   cs     VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt1p    cm     ph1    cs     VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt2n    cmb    cm     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt2p    cmb    cm     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt3n    cmf    cmb    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak keeper
xt3p    cmf    cmb    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt4n    cm     ph1    cmf    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt4p    cm     ph1b   cmf    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt5n    cs     ph1    cmb    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt5p    cs     ph1b   cmb    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt6n    csb    cs     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt6p    csb    cs     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt7n    csf    csb    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak keeper
xt7p    csf    csb    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt8n    cs     ph1b   csf    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xt8p    cs     ph1    csf    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt9n    cs     RST    VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ overrides the slave while RST is high

* Break-before-make pair, then drivers. Each NOR takes the other side's
* driven control, not its NOR output, so one set of switches turns on only
* after the other's gate has fallen. Fed back from the NOR outputs, the
* controls crossed at mid-rail with no gap.
xu1na   ns     csb    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xu1nb   ns     chx    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xu1pa   ns1    csb    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xu1pb   ns     chx    ns1    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xu2na   nx     cs     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xu2nb   nx     chs    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xu2pa   nx1    cs     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xu2pb   nx     chs    nx1    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xu3n    chsb   ns     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu3p    chsb   ns     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xu4n    chs    chsb   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu4p    chs    chsb   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xu5n    chxb   nx     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu5p    chxb   nx     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xu6n    chx    chxb   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu6p    chx    chxb   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* ----------------------------------------------------------------------------
* Integrator 2
* ----------------------------------------------------------------------------
xota2   VDD VSS v2n v2p o2p o2n VCM IBIAS2 ph1 ph2 ota

* sampling
xs2i1n  a2p    ph1l   o1p    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2i1p  a2p    ph1lb  o1p    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2i2n  a2n    ph1l   o1n    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2i2p  a2n    ph1lb  o1n    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2c1n  b2p    ph1e   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2c1p  b2p    ph1eb  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2c2n  b2n    ph1e   VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2c2p  b2n    ph1eb  VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2dn   d2p    ph1l   d2n    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2dp   d2p    ph1lb  d2n    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* charge transfer
xs2a1n  a2p    ph2    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2a1p  a2p    ph2b   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2a2n  a2n    ph2    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2a2p  a2n    ph2b   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2v1n  b2p    ph2e   v2p    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2v1p  b2p    ph2eb  v2p    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2v2n  b2n    ph2e   v2n    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2v2p  b2n    ph2eb  v2n    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* feedback to the rails
xs2r1   d2p    dhp    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2r2   d2p    dlp    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2r3   d2n    dhn    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2r4   d2n    dln    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* capacitors
xc2s1   a2p    b2p    sky130_fd_pr__cap_mim_m3_1       w=31.47 l=31.47  $ Cs2 = 2 pF
xc2s2   a2n    b2n    sky130_fd_pr__cap_mim_m3_1       w=31.47 l=31.47
xc2d1   d2p    b2p    sky130_fd_pr__cap_mim_m3_1       w=9.28  l=9.28  $ Cd2 = 0.178 pF, feedback FS/2
xc2d2   d2n    b2n    sky130_fd_pr__cap_mim_m3_1       w=9.28  l=9.28
xc2i1   v2p    o2p    sky130_fd_pr__cap_mim_m3_1       w=44.57 l=44.57  $ Ci2 = 4 pF, gain 1/2
xc2i2   v2n    o2n    sky130_fd_pr__cap_mim_m3_1       w=44.57 l=44.57

* Late phase of integrator 2
* Integrator 2 samples o1 and shorts Cd2 on ph1l, which rises 5 to 9 ns after
* ph1 and falls with it. OTA1's chopper swaps at the start of ph1, and its
* break-before-make gap leaves o1 and the summing nodes of integrator 1
* floating; a load switched onto o1 then would leave charge on Ci1 that
* follows the chopper state and the last decision, and fold quantisation
* noise from half the clock rate into the band. ph1l is a NAND of ph1 and
* ph1 through four slow inverters, and an inverter.
xl0an   ph1da  ph1    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long, 1.3 to 2.2 ns a stage, several ns past the last chopper edge
xl0ap   ph1da  ph1    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl0bn   ph1db  ph1da  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl0bp   ph1db  ph1da  VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl0cn   ph1dc  ph1db  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl0cp   ph1dc  ph1db  VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl0dn   ph1dly ph1dc  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl0dp   ph1dly ph1dc  VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xl1na   ph1lb  ph1    ph1ls  VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl1nb   ph1ls  ph1dly VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl1pa   ph1lb  ph1    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ ends the phase with ph1
xl1pb   ph1lb  ph1dly VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl2n    ph1l   ph1lb  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl2p    ph1l   ph1lb  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* ----------------------------------------------------------------------------
* Integrator reset
* ----------------------------------------------------------------------------
* While RST is high, transmission gates short Ci1 and Ci2 on both sides, so
* each OTA follows its own input and the loop restarts from zero state. The
* gates pass mid-rail nodes, so they are low-threshold devices. Their channel
* charge is a few fC against 4 pF or more, which leaves a few tenths of a mV
* of common mode on the capacitors and far less differentially.
xr0n    rstb   RST    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xr0p    rstb   RST    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* Integrator 1. About 4 kOhm at ss_cold, so 57.6 pF empties to 1 % of the
* last transfer before RST falls early in ph1.
xr1pn   v1p    RST    o1p    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xr1pp   v1p    rstb   o1p    VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xr1nn   v1n    RST    o1n    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xr1np   v1n    rstb   o1n    VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58

* integrator 2, about 23 kOhm on 4 pF
xr2pn   v2p    RST    o2p    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xr2pp   v2p    rstb   o2p    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xr2nn   v2n    RST    o2n    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xr2np   v2n    rstb   o2n    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* ----------------------------------------------------------------------------
* Comparator and feedback logic
* ----------------------------------------------------------------------------
* The comparator resolves when ph1e falls, and its SR latch holds the
* decision for the following ph2.
xcomp   VDD VSS o2p o2n ph1eb q qb comp

* rail switch drive, active in ph2 only
xg1pa   dhp    ph2    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg1pb   dhp    q      VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg1na   dhp    ph2    g1s    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg1nb   g1s    q      VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg2pa   dhn    ph2    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg2pb   dhn    qb     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg2na   dhn    ph2    g2s    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg2nb   g2s    qb     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg3n    dln    dhp    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg3p    dln    dhp    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xg4n    dlp    dhn    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg4p    dlp    dhn    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* output buffer
xg5n    BS     qb     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xg5p    BS     qb     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* ----------------------------------------------------------------------------
* VCM decoupling
* ----------------------------------------------------------------------------
xcvcm   VCM    VSS    sky130_fd_pr__cap_mim_m3_1       w=70.7  l=70.7  $ 10 pF, holds VCM while Cs1 resets

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwph1   ph1    VSS    20f
cwph1b  ph1b   VSS    20f
cwph1e  ph1e   VSS    20f
cwph1eb ph1eb  VSS    20f
cwph2   ph2    VSS    20f
cwph2b  ph2b   VSS    20f
cwph2e  ph2e   VSS    20f
cwph2eb ph2eb  VSS    20f
cwvcm   VCM    VSS    20f
cwrst   RST    VSS    20f
cwrstb  rstb   VSS    10f
cwph1l  ph1l   VSS    10f
cwph1lb ph1lb  VSS    10f
cwo1p   o1p    VSS    10f
cwo1n   o1n    VSS    10f

.ends dsm

* ============================================================================
* Chopped OTA pair of integrator 1
* ============================================================================
* Two OTAs in parallel carry twice the current of integrator 2's, for twice
* the capacitors at the same settling and half the noise power. IBIAS feeds
* both input diodes, so each OTA takes half of it.

.subckt ota_chopped VDD VSS SUMP SUMN OUTP OUTN VCM IBIAS PH1 PH2 CHS CHSB CHX CHXB

xotaa   VDD VSS c1a c1b c1p c1n VCM IBIAS PH1 PH2 ota
xotab   VDD VSS c1a c1b c1p c1n VCM IBIAS PH1 PH2 ota

* ----------------------------------------------------------------------------
* Chopper
* ----------------------------------------------------------------------------
* Both inputs and outputs are swapped at the start of every ph1, while Ci1
* holds the state, so the OTA's flicker noise and offset reach the loop at
* half the clock rate, out of the band. The swap is break-before-make,
* because a moment with both sets on would short OUTP to OUTN and lose the
* charge on Ci1.
xh1an   c1a    CHS    SUMN   VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ gate charge only
xh1ap   c1a    CHSB   SUMN   VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh1bn   c1b    CHS    SUMP   VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1bp   c1b    CHSB   SUMP   VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh1cn   c1a    CHX    SUMP   VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1cp   c1a    CHXB   SUMP   VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh1dn   c1b    CHX    SUMN   VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xh1dp   c1b    CHXB   SUMN   VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58
xh2an   OUTP   CHS    c1p    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ carries the transfer current
xh2ap   OUTP   CHSB   c1p    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xh2bn   OUTN   CHS    c1n    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xh2bp   OUTN   CHSB   c1n    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xh2cn   OUTP   CHX    c1n    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xh2cp   OUTP   CHXB   c1n    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xh2dn   OUTN   CHX    c1p    VSS  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xh2dp   OUTN   CHXB   c1p    VDD  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58

.ends ota_chopped
