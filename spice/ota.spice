* ============================================================================
* ota.spice : folded-cascode integrator OTA, switched-capacitor CMFB
* ============================================================================

.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS PH1 PH2

* ----------------------------------------------------------------------------
* Bias, all branches mirrored from IBIAS
* ----------------------------------------------------------------------------
xmb0    IBIAS  IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ input diode
xmb1    vbp    IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmb2    vbp    vbp    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=30    l=1    ad=8.7    as=8.7    pd=60.58  ps=60.58
xmb3    vbpc   IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=4    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half current
xmb4    vbpc   vbpc   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1.25  l=1    ad=0.3625 as=0.3625 pd=3.08   ps=3.08  $ 12x density sets the cascode margin
xmb5    vbnc   vbp    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=15    l=1    ad=4.35   as=4.35   pd=30.58  ps=30.58  $ half current
xmb6    vbnc   vbnc   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=1.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ 9x density sets the cascode margin

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmt     tail   vbp    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=120   l=1    ad=34.8   as=34.8   pd=240.58 ps=240.58  $ 4 x IBIAS
xm1     foldn  INP    tail   tail sky130_fd_pr__pfet_01v8_lvt w=240   l=0.5  ad=69.6   as=69.6   pd=480.58 ps=480.58  $ large area for flicker noise
xm2     foldp  INN    tail   tail sky130_fd_pr__pfet_01v8_lvt w=240   l=0.5  ad=69.6   as=69.6   pd=480.58 ps=480.58

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* The sinks and their mirror run at a large overdrive (W/L of 1 to 3, L of
* 4 um), because their channel noise, sampled at the end of the transfer,
* dominated the OTA's share of the first integrator's noise at W/L of 6 to
* 18. They sit at the edge of triode at the folding node, which lowers their
* gm further and the DC gain to about 57 dB, still a leak under 0.1 %.
* Three quarters of each sink follow the CMFB. The fixed quarter is below the
* 2 x IBIAS of the top sources, so the CMFB can still raise the outputs when
* a high input common mode starves the tail at start-up.
xmsp    foldp  IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ IBIAS
xmsn    foldn  IBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=4    ad=1.16   as=1.16   pd=8.58   ps=8.58
xmcsp   foldp  vctl   VSS    VSS  sky130_fd_pr__nfet_01v8     w=12    l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58  $ 3 x IBIAS at vctl = V(IBIAS)
xmcsn   foldn  vctl   VSS    VSS  sky130_fd_pr__nfet_01v8     w=12    l=4    ad=3.48   as=3.48   pd=24.58  ps=24.58
xmcp    OUTP   vbnc   foldp  VSS  sky130_fd_pr__nfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmcn    OUTN   vbnc   foldn  VSS  sky130_fd_pr__nfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
xmpcp   OUTP   vbpc   topp   VDD  sky130_fd_pr__pfet_01v8_lvt w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58
xmpcn   OUTN   vbpc   topn   VDD  sky130_fd_pr__pfet_01v8_lvt w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58
xmpsp   topp   vbp    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58  $ 2 x IBIAS
xmpsn   topn   vbp    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------
* Two banks of sense capacitors take turns. Each is charged to VCM - V(IBIAS)
* in one phase and placed between the outputs and vctl in the other, so the
* common mode is held in both phases.
xmi1n   ph1b   PH1    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi1p   ph1b   PH1    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmi2n   ph2b   PH2    VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmi2p   ph2b   PH2    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* bank A, sensing while PH2 is high
xmar1n  senap  PH1    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmar1p  senap  ph1b   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmar2n  senan  PH1    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmar2p  senan  ph1b   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmar3n  senac  PH1    IBIAS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmar3p  senac  ph1b   IBIAS  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmas1n  senap  PH2    OUTP   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmas1p  senap  ph2b   OUTP   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmas2n  senan  PH2    OUTN   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmas2p  senan  ph2b   OUTN   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmas3n  senac  PH2    vctl   VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmas3p  senac  ph2b   vctl   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
xcsap   senap  senac  sky130_fd_pr__cap_mim_m3_1       w=12    l=12  $ 0.3 pF
xcsan   senan  senac  sky130_fd_pr__cap_mim_m3_1       w=12    l=12

* bank B, sensing while PH1 is high
xmbr1n  senbp  PH2    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmbr1p  senbp  ph2b   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmbr2n  senbn  PH2    VCM    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmbr2p  senbn  ph2b   VCM    VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmbr3n  senbc  PH2    IBIAS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmbr3p  senbc  ph2b   IBIAS  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmbs1n  senbp  PH1    OUTP   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmbs1p  senbp  ph1b   OUTP   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmbs2n  senbn  PH1    OUTN   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xmbs2p  senbn  ph1b   OUTN   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xmbs3n  senbc  PH1    vctl   VSS  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xmbs3p  senbc  ph1b   vctl   VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
xcsbp   senbp  senbc  sky130_fd_pr__cap_mim_m3_1       w=12    l=12
xcsbn   senbn  senbc  sky130_fd_pr__cap_mim_m3_1       w=12    l=12

* ----------------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------------
* Fixed load capacitors set both loops of the OTA when the integrator only
* holds in ph1 and the outputs see little else.
xclp    OUTP   VSS    sky130_fd_pr__cap_mim_m3_1       w=31.47 l=31.47  $ 2 pF
xcln    OUTN   VSS    sky130_fd_pr__cap_mim_m3_1       w=31.47 l=31.47

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwo1    OUTP   VSS    5f
cwo2    OUTN   VSS    5f
cwv     vctl   VSS    5f

.ends ota
