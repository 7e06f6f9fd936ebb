* ============================================================================
* tia_amp.spice : TIA amplifier with embedded offset DAC
* ============================================================================

.subckt tia_amp VDD VSS INP INN OUTP OUTN VCM IBIAS D0 D1 D2 D3 D4 D5

* Junction areas are those of the drawn fingers, a shared strip split
* between its two neighbours as the extraction splits it.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IBIAS reference, 5 uA
xmref      IBIAS       IBIAS       VSS        VSS        sky130_fd_pr__nfet_01v8     w=4      l=16    ad=1.16    as=0.58    pd=8.58     ps=4.29

* Tail reference
xmbtail    tail_ref    IBIAS       VSS        VSS        sky130_fd_pr__nfet_01v8     w=4      l=16    ad=1.16    as=0.58    pd=8.58     ps=4.29
xmtailref  tail_ref    tail_ref    VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=80     l=4     ad=23.2    as=23.2    pd=160.58   ps=160.58

* Light tail gate filter, about 50 kHz. The tail gates hold some 60 pF, and
* with 1 MOhm here the tail stayed off for about 100 us after a supply ramp
* at ss_cold, which held the outputs at ground.
xrtail     tail_ref    tail_gate   VSS                   sky130_fd_pr__res_high_po   w=0.35   l=50
xctail     tail_gate   VDD                               sky130_fd_pr__cap_mim_m3_1  w=70     l=70

* Top current source reference
xmbtop     top_gate    IBIAS       VSS        VSS        sky130_fd_pr__nfet_01v8     w=4      l=16    ad=1.16    as=1.16    pd=8.58     ps=8.58
xmtopref   top_gate    top_gate    VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=10     l=10    ad=2.9     as=2.9     pd=20.58    ps=20.58

* Cascode gates, 2.5 uA each
xmbpcas    pcas_gate   IBIAS       VSS        VSS        sky130_fd_pr__nfet_01v8     w=2      l=16    ad=0.58    as=0.58    pd=4.58     ps=4.58
xmpcasref  pcas_gate   pcas_gate   VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=1      l=8     ad=0.29    as=0.29    pd=2.58     ps=2.58
xmbncas    ncas_gate   top_gate    VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=5      l=10    ad=1.45    as=1.45    pd=10.58    ps=10.58
xmncasref  ncas_gate   ncas_gate   VSS        VSS        sky130_fd_pr__nfet_01v8_lvt w=0.42   l=9     ad=0.1218  as=0.1218  pd=1.42     ps=1.42

* ----------------------------------------------------------------------------
* Input array
* ----------------------------------------------------------------------------
* Tail, 105 uA, sized for 0.2 V of headroom at ss_cold
xmtail0    tail        tail_gate   VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=840    l=4     ad=121.8   as=182.7   pd=840.58   ps=1260.87
xmtail1    tail        tail_gate   VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=840    l=4     ad=121.8   as=182.7   pd=840.58   ps=1260.87

* Main devices, W0 = 52 Wu with Wu = 14 um, for a span of +-47 mV at 27 C.
* The lvt slope factor is about 2.3 at 43 nA/um, well above the usual
* weak-inversion 1.3, which is why W0 is this large. Wells sit on the tail
* to keep the body effect out of the offset.
xminp      fold_n      INP         tail       tail       sky130_fd_pr__pfet_01v8_lvt w=728    l=1     ad=105.56  as=105.56  pd=731.77   ps=731.77
xminn      fold_p      INN         tail       tail       sky130_fd_pr__pfet_01v8_lvt w=728    l=1     ad=105.56  as=105.56  pd=731.77   ps=731.77

* DAC segments, 1 to 32 Wu
xmsegp0    fold_n      gate_p0     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=14     l=1     ad=4.06    as=4.06    pd=28.58    ps=28.58
xmsegn0    fold_p      gate_n0     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=14     l=1     ad=4.06    as=4.06    pd=28.58    ps=28.58
xmsegp1    fold_n      gate_p1     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=28     l=1     ad=8.12    as=4.06    pd=56.58    ps=28.29
xmsegn1    fold_p      gate_n1     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=28     l=1     ad=8.12    as=4.06    pd=56.58    ps=28.29
xmsegp2    fold_n      gate_p2     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=56     l=1     ad=8.12    as=16.24   pd=56.29    ps=112.58
xmsegn2    fold_p      gate_n2     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=56     l=1     ad=8.12    as=16.24   pd=56.29    ps=112.58
xmsegp3    fold_n      gate_p3     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=112    l=1     ad=16.24   as=32.48   pd=112.58   ps=225.16
xmsegn3    fold_p      gate_n3     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=112    l=1     ad=16.24   as=16.24   pd=112.58   ps=112.58
xmsegp4    fold_n      gate_p4     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=224    l=1     ad=32.48   as=32.48   pd=225.16   ps=225.16
xmsegn4    fold_p      gate_n4     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=224    l=1     ad=32.48   as=32.48   pd=225.16   ps=225.16
xmsegp5    fold_n      gate_p5     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=448    l=1     ad=64.96   as=64.96   pd=450.32   ps=450.32
xmsegn5    fold_p      gate_n5     tail       tail       sky130_fd_pr__pfet_01v8_lvt w=448    l=1     ad=64.96   as=81.2    pd=450.32   ps=562.9

* ----------------------------------------------------------------------------
* Segment gate switches
* ----------------------------------------------------------------------------
* The transmission-gate pfet is long and narrow. An off switch has VDD on
* its inner node and VSG = 0, and a short lvt device there leaks nanoamps
* into the input at 85 C, with their shot and flicker noise.
xmtpn0     INP         bit0        gate_p0    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtpp0     INP         bit0_b      gate_p0    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffp0    gate_p0     bit0        VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71
xmtnn0     INN         bit0_b      gate_n0    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtnp0     INN         bit0        gate_n0    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffn0    gate_n0     bit0_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71

xmtpn1     INP         bit1        gate_p1    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtpp1     INP         bit1_b      gate_p1    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffp1    gate_p1     bit1        VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71
xmtnn1     INN         bit1_b      gate_n1    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtnp1     INN         bit1        gate_n1    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffn1    gate_n1     bit1_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71

xmtpn2     INP         bit2        gate_p2    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtpp2     INP         bit2_b      gate_p2    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffp2    gate_p2     bit2        VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71
xmtnn2     INN         bit2_b      gate_n2    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtnp2     INN         bit2        gate_n2    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffn2    gate_n2     bit2_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71

xmtpn3     INP         bit3        gate_p3    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtpp3     INP         bit3_b      gate_p3    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffp3    gate_p3     bit3        VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71
xmtnn3     INN         bit3_b      gate_n3    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtnp3     INN         bit3        gate_n3    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffn3    gate_n3     bit3_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71

xmtpn4     INP         bit4        gate_p4    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtpp4     INP         bit4_b      gate_p4    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffp4    gate_p4     bit4        VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71
xmtnn4     INN         bit4_b      gate_n4    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtnp4     INN         bit4        gate_n4    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffn4    gate_n4     bit4_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71

xmtpn5     INP         bit5        gate_p5    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtpp5     INP         bit5_b      gate_p5    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffp5    gate_p5     bit5        VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71
xmtnn5     INN         bit5_b      gate_n5    VSS        sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15  ad=0.9     as=0.9     pd=4.9      ps=4.9
xmtnp5     INN         bit5        gate_n5    VDD        sky130_fd_pr__pfet_01v8_lvt w=0.42   l=2     ad=0.1218  as=0.1218  pd=1.42     ps=1.42
xmoffn5    gate_n5     bit5_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.42   l=1     ad=0.1218  as=0.0609  pd=1.42     ps=0.71

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
xminvn0    bit0_b      D0          VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xminvp0    bit0_b      D0          VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xmbufn0    bit0        bit0_b      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xmbufp0    bit0        bit0_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xminvn1    bit1_b      D1          VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xminvp1    bit1_b      D1          VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xmbufn1    bit1        bit1_b      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xmbufp1    bit1        bit1_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xminvn2    bit2_b      D2          VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xminvp2    bit2_b      D2          VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xmbufn2    bit2        bit2_b      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xmbufp2    bit2        bit2_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xminvn3    bit3_b      D3          VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xminvp3    bit3_b      D3          VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xmbufn3    bit3        bit3_b      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xmbufp3    bit3        bit3_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xminvn4    bit4_b      D4          VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xminvp4    bit4_b      D4          VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xmbufn4    bit4        bit4_b      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xmbufp4    bit4        bit4_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xminvn5    bit5_b      D5          VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xminvp5    bit5_b      D5          VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29
xmbufn5    bit5        bit5_b      VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.42   l=0.15  ad=0.189   as=0.0945  pd=1.74     ps=0.87
xmbufp5    bit5        bit5_b      VDD        VDD        sky130_fd_pr__pfet_01v8     w=0.84   l=0.15  ad=0.378   as=0.189   pd=2.58     ps=1.29

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* Folding sinks, 75 uA, long and wide for low flicker noise and offset
xmsinkp    fold_p      IBIAS       VSS        VSS        sky130_fd_pr__nfet_01v8     w=57.5   l=16    ad=12.506  as=8.337   pd=87.99    ps=58.66
xmsinkn    fold_n      IBIAS       VSS        VSS        sky130_fd_pr__nfet_01v8     w=57.5   l=16    ad=8.337   as=8.337   pd=58.66    ps=58.66

* Cascodes
xmncp      OUTP        ncas_gate   fold_p     VSS        sky130_fd_pr__nfet_01v8_lvt w=20     l=1     ad=5.8     as=5.8     pd=40.58    ps=40.58
xmncn      OUTN        ncas_gate   fold_n     VSS        sky130_fd_pr__nfet_01v8_lvt w=20     l=1     ad=5.8     as=5.8     pd=40.58    ps=40.58
xmpcp      OUTP        pcas_gate   top_p      VDD        sky130_fd_pr__pfet_01v8_lvt w=20     l=1     ad=5.8     as=5.8     pd=40.58    ps=40.58
xmpcn      OUTN        pcas_gate   top_n      VDD        sky130_fd_pr__pfet_01v8_lvt w=20     l=1     ad=5.8     as=5.8     pd=40.58    ps=40.58

* Top sources, 5 uA fixed and 20 uA from the common-mode loop
xmtopp     top_p       top_gate    VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=10     l=10    ad=2.9     as=1.45    pd=20.58    ps=10.29
xmtopn     top_n       top_gate    VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=10     l=10    ad=2.9     as=1.45    pd=20.58    ps=10.29
xmcmp      top_p       cmfb_gate   VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=18     l=5     ad=5.22    as=2.61    pd=36.58    ps=18.29
xmcmn      top_n       cmfb_gate   VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=18     l=5     ad=5.22    as=2.61    pd=36.58    ps=18.29

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* The loop senses the input common mode, which equals the output common
* mode at DC. The inputs carry only the DAC offset differentially, so the
* sense pair stays linear and the outputs carry no sense resistors.
xmcmtail   cmfb_tail   tail_gate   VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=256    l=4     ad=74.24   as=74.24   pd=512.58   ps=512.58
xmcmsp     cmfb_sense  INP         cmfb_tail  cmfb_tail  sky130_fd_pr__pfet_01v8_lvt w=93     l=1     ad=26.97   as=13.485  pd=186.58   ps=93.29
xmcmsn     cmfb_sense  INN         cmfb_tail  cmfb_tail  sky130_fd_pr__pfet_01v8_lvt w=93     l=1     ad=26.97   as=13.485  pd=186.58   ps=93.29
xmcmref    cmfb_ref    vcm_quiet   cmfb_tail  cmfb_tail  sky130_fd_pr__pfet_01v8_lvt w=186    l=1     ad=26.97   as=26.97   pd=186.58   ps=186.58

* VCM is filtered for the reference device. Cs1 returns to VCM and would
* otherwise move the reference with the output common mode.
xrvcm      VCM         vcm_quiet   VSS                   sky130_fd_pr__res_high_po   w=0.35   l=1000
xcvcm      vcm_quiet   VSS                               sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85

* Loads and the mirror to the top sources
xmcmls     cmfb_sense  cmfb_sense  VSS        VSS        sky130_fd_pr__nfet_01v8     w=4      l=2     ad=1.16    as=0.58    pd=8.58     ps=4.29
xmcmlr     cmfb_ref    cmfb_ref    VSS        VSS        sky130_fd_pr__nfet_01v8     w=4      l=2     ad=1.16    as=1.16    pd=8.58     ps=8.58
xmcmm      cmfb_gate   cmfb_sense  VSS        VSS        sky130_fd_pr__nfet_01v8     w=4      l=2     ad=1.16    as=0.58    pd=8.58     ps=4.29
xmcmd      cmfb_gate   cmfb_gate   VDD        VDD        sky130_fd_pr__pfet_01v8_lvt w=7.2    l=5     ad=2.088   as=2.088   pd=14.98    ps=14.98

* Common-mode load, 10 pF per output. With Cs1 disconnected the outputs
* carry almost no common-mode capacitance, and the loop would cross too high.
xccmp      OUTP        VSS                               sky130_fd_pr__cap_mim_m3_1  w=70.56  l=70.56
xccmn      OUTN        VSS                               sky130_fd_pr__cap_mim_m3_1  w=70.56  l=70.56

.ends tia_amp
