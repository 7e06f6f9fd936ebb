* ============================================================================
* bias.spice : threshold-referenced current reference and VCM divider
* ============================================================================

.subckt bias VDD VSS IBTIA IBOTA1 IBOTA2 VCM

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------
* The loop holds the gate-source voltage of xmn1 across xrref, so the branch
* current is Vgs/R (2.5 uA). The threshold and the poly sheet resistance rise
* together at the slow, cold corner and fall together at the fast, hot one.

* wide lvt sensor, low Vgs leaves headroom for the follower at 1.62 V
xmn1    loop          sense         VSS          VSS  sky130_fd_pr__nfet_01v8_lvt  w=16    l=4    ad=4.64    as=4.64    pd=32.58  ps=32.58
* follower, wide so that it stays saturated with 0.2 V across it
xmn2    cascode_gate  loop          sense        VSS  sky130_fd_pr__nfet_01v8_lvt  w=10    l=1    ad=2.9     as=2.9     pd=20.58  ps=20.58
xrref   sense         VSS           VSS               sky130_fd_pr__res_high_po    w=0.69  l=415

* lvt mirror at w/l = 8 for a low source-gate drop, one unit is 2.5 uA
xmp1    loop          mirror_gate   VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58
xmp2    ref_source    mirror_gate   VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    ad=2.32    as=2.32    pd=16.58  ps=16.58
xmp2c   mirror_gate   cascode_gate  ref_source   VDD  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5  ad=2.32    as=2.32    pd=16.58  ps=16.58

* Cascode bias. The drop across xrcas (about 0.14 V) sets the mirror drains,
* and it tracks the core because both resistors are the same material.
xrcas   mirror_gate   cascode_gate  VSS               sky130_fd_pr__res_high_po    w=0.69  l=117

* dominant pole of the core loop
xccomp  loop          VSS                             sky130_fd_pr__cap_mim_m3_1   w=30    l=30

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* xcstart holds the kick node low while the supply ramps, so xms feeds the
* loop node until the mirror runs and xmd pulls the kick node to VDD. The
* kick must go into the loop node. Pulling the mirror gate low instead drags
* the follower drain to ground through xrcas, and the core stays off.
* After a dip the kick node falls with the rail through the drain junction of
* xmd, which re-arms the kick, so xmd must sit in the n-well on VDD.
xcstart kick          VSS                             sky130_fd_pr__cap_mim_m3_1   w=22    l=22
xms     loop          kick          VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=1    ad=0.29    as=0.29    pd=2.58   ps=2.58
* quarter unit, charges the 1 pF kick node in a few microseconds
xmd     kick          mirror_gate   VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
* 5 uA, two units
xmt     tia_source    mirror_gate   VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1    ad=4.64    as=4.64    pd=32.58  ps=32.58
xmtc    IBTIA         cascode_gate  tia_source   VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  ad=4.64    as=4.64    pd=32.58  ps=32.58

* 24 uA, 9.6 units, for the OTA pair of integrator 1
xmo1    ota1_source   mirror_gate   VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=76.8  l=1    ad=22.272  as=22.272  pd=154.18 ps=154.18
xmo1c   IBOTA1        cascode_gate  ota1_source  VDD  sky130_fd_pr__pfet_01v8_lvt  w=76.8  l=0.5  ad=22.272  as=22.272  pd=154.18 ps=154.18

* 5 uA, two units
xmo2    ota2_source   mirror_gate   VDD          VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1    ad=4.64    as=4.64    pd=32.58  ps=32.58
xmo2c   IBOTA2        cascode_gate  ota2_source  VDD  sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  ad=4.64    as=4.64    pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* VCM divider
* ----------------------------------------------------------------------------
* 100 kOhm a side, 50 kOhm source impedance
xrtop   VDD           VCM           VSS               sky130_fd_pr__res_high_po    w=0.69  l=211
xrbot   VCM           VSS           VSS               sky130_fd_pr__res_high_po    w=0.69  l=211
* 3.9 pF, takes the sampling kicks
xcvcm   VCM           VSS                             sky130_fd_pr__cap_mim_m3_1   w=44    l=44

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwtia   IBTIA         VSS           20f
cwota1  IBOTA1        VSS           20f
cwota2  IBOTA2        VSS           20f
cwvcm   VCM           VSS           30f

.ends bias
