integ_loop: loop gain of both integrator OTAs in the charge-transfer phase

* ----------------------------------------------------------------------------
* Supplies, bias and VCM
* ----------------------------------------------------------------------------
vdd    vdd  0  {vdd}
ibias1 vdd  ib1 dc 24u
ibias2 vdd  ib2 dc 5u
rcm1   vdd  vcm 100k
rcm2   vcm  0   100k
ccm    vcm  0   15p

* ----------------------------------------------------------------------------
* Integrator 1 in ph2
* ----------------------------------------------------------------------------
.include ../spice/dsm.spice

* The pair's chopper is held in one state, so its switches sit in the loop.
xota1  vdd 0 v1p v1n o1p o1n vcm ib1 0 0 vdd 0 0 vdd ota_chopped

* loop probes between the OTA outputs and their loads
vp1p   o1pl o1p dc 0 ac 0
vp1n   o1nl o1n dc 0 ac 0
ip1p   0 o1pl dc 0 ac 0
ip1n   0 o1nl dc 0 ac 0

* switches held in their ph2 state
xs1i1n  a1p    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1i1p  a1p    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1i2n  a1n    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1i2p  a1n    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1c1n  b1p    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1c1p  b1p    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1c2n  b1n    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1c2p  b1n    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1dn   d1p    0      d1n    0    sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1dp   d1p    vdd    d1n    vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=0.35 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs1a1n  a1p    vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1a1p  a1p    0      vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1a2n  a1n    vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1a2p  a1n    0      vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1v1n  b1p    vdd    v1p    0    sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1v1p  b1p    0      v1p    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1v2n  b1n    vdd    v1n    0    sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58
xs1v2p  b1n    0      v1n    vdd  sky130_fd_pr__pfet_01v8_lvt w=16    l=0.35 ad=4.64   as=4.64   pd=32.58  ps=32.58
xs1r1   d1p    0      vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs1r2   d1p    0      0      0    sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xs1r3   d1n    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xs1r4   d1n    vdd    0      0    sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

xc1s1a  a1p    b1p    sky130_fd_pr__cap_mim_m3_1       w=84.7   l=84.7
xc1s1b  a1p    b1p    sky130_fd_pr__cap_mim_m3_1       w=84.7   l=84.7
xc1s2a  a1n    b1n    sky130_fd_pr__cap_mim_m3_1       w=84.7   l=84.7
xc1s2b  a1n    b1n    sky130_fd_pr__cap_mim_m3_1       w=84.7   l=84.7
xc1d1a  d1p    b1p    sky130_fd_pr__cap_mim_m3_1       w=25.15  l=25.15
xc1d1b  d1p    b1p    sky130_fd_pr__cap_mim_m3_1       w=25.15  l=25.15
xc1d2a  d1n    b1n    sky130_fd_pr__cap_mim_m3_1       w=25.15  l=25.15
xc1d2b  d1n    b1n    sky130_fd_pr__cap_mim_m3_1       w=25.15  l=25.15
xc1i1a  v1p    o1pl   sky130_fd_pr__cap_mim_m3_1       w=119.85 l=119.85
xc1i1b  v1p    o1pl   sky130_fd_pr__cap_mim_m3_1       w=119.85 l=119.85
xc1i2a  v1n    o1nl   sky130_fd_pr__cap_mim_m3_1       w=119.85 l=119.85
xc1i2b  v1n    o1nl   sky130_fd_pr__cap_mim_m3_1       w=119.85 l=119.85

* CMFB bank A sensing of each OTA, rebuilt on the load side of the probes
* The OTAs' own PH1 and PH2 are held low, so their internal banks are open.
xsa1apn  xota1.xotaa.senap vdd    o1pl   0    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsa1app  xota1.xotaa.senap 0      o1pl   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xsa1ann  xota1.xotaa.senan vdd    o1nl   0    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsa1anp  xota1.xotaa.senan 0      o1nl   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xsa1acn  xota1.xotaa.senac vdd    xota1.xotaa.vctl 0    sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa1acp  xota1.xotaa.senac 0      xota1.xotaa.vctl vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58
xsa1bpn  xota1.xotab.senap vdd    o1pl   0    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsa1bpp  xota1.xotab.senap 0      o1pl   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xsa1bnn  xota1.xotab.senan vdd    o1nl   0    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsa1bnp  xota1.xotab.senan 0      o1nl   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xsa1bcn  xota1.xotab.senac vdd    xota1.xotab.vctl 0    sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa1bcp  xota1.xotab.senac 0      xota1.xotab.vctl vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58

* next stage
* Integrator 2 samples only in ph1, so here its input switches are open.
xl1i1n  o1pl   0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl1i1p  o1pl   vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xl1i2n  o1nl   0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xl1i2p  o1nl   vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
cw1p   o1pl 0 10f
cw1n   o1nl 0 10f

* DC paths only, open above a few hertz. The servo puts vctl where the
* charged CMFB banks hold it, V(IBIAS) plus the output common mode less VCM.
lf1p   v1p o1pl 1e12
lf1n   v1n o1nl 1e12
bcm1   srv1 0 v = v(ib1) + 0.5*(v(o1pl)+v(o1nl)) - v(vcm)
lcm1a  srv1 xota1.xotaa.vctl 1e15
lcm1b  srv1 xota1.xotab.vctl 1e15

* ----------------------------------------------------------------------------
* Integrator 2 in ph2
* ----------------------------------------------------------------------------
xota2  vdd 0 v2n v2p o2p o2n vcm ib2 0 0 ota

* loop probes between the OTA outputs and their loads
vp2p   o2pl o2p dc 0 ac 0
vp2n   o2nl o2n dc 0 ac 0
ip2p   0 o2pl dc 0 ac 0
ip2n   0 o2nl dc 0 ac 0

* switches held in their ph2 state
xs2i1n  a2p    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2i1p  a2p    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2i2n  a2n    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2i2p  a2n    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2c1n  b2p    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2c1p  b2p    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2c2n  b2n    0      vcm    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2c2p  b2n    vdd    vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2dn   d2p    0      d2n    0    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2dp   d2p    vdd    d2n    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2a1n  a2p    vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2a1p  a2p    0      vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2a2n  a2n    vdd    vcm    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2a2p  a2n    0      vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2v1n  b2p    vdd    v2p    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2v1p  b2p    0      v2p    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2v2n  b2n    vdd    v2n    0    sky130_fd_pr__nfet_01v8_lvt w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2v2p  b2n    0      v2n    vdd  sky130_fd_pr__pfet_01v8_lvt w=1.68  l=0.35 ad=0.4872 as=0.4872 pd=3.94   ps=3.94
xs2r1   d2p    0      vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2r2   d2p    0      0      0    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs2r3   d2n    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xs2r4   d2n    vdd    0      0    sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

xc2s1   a2p    b2p    sky130_fd_pr__cap_mim_m3_1       w=31.47 l=31.47
xc2s2   a2n    b2n    sky130_fd_pr__cap_mim_m3_1       w=31.47 l=31.47
xc2d1   d2p    b2p    sky130_fd_pr__cap_mim_m3_1       w=9.28  l=9.28
xc2d2   d2n    b2n    sky130_fd_pr__cap_mim_m3_1       w=9.28  l=9.28
xc2i1   v2p    o2pl   sky130_fd_pr__cap_mim_m3_1       w=44.57 l=44.57
xc2i2   v2n    o2nl   sky130_fd_pr__cap_mim_m3_1       w=44.57 l=44.57

* CMFB bank A sensing, rebuilt on the load side of the probes
* The OTA's own PH1 and PH2 are held low, so its internal banks are open.
xsa2pn  xota2.senap vdd    o2pl   0    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsa2pp  xota2.senap 0      o2pl   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xsa2nn  xota2.senan vdd    o2nl   0    sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsa2np  xota2.senan 0      o2nl   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84  l=0.35 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xsa2cn  xota2.senac vdd    xota2.vctl 0    sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xsa2cp  xota2.senac 0      xota2.vctl vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58

* next stage
* The comparator input, shown in its reset state.
xcomp  vdd 0 o2pl o2nl 0 q qb comp

* DC paths only, open above a few hertz. The servo puts vctl where the
* charged CMFB banks hold it, V(IBIAS) plus the output common mode less VCM.
lf2p   v2p o2pl 1e12
lf2n   v2n o2nl 1e12
bcm2   srv2 0 v = v(ib2) + 0.5*(v(o2pl)+v(o2nl)) - v(vcm)
lcm2   srv2 xota2.vctl 1e15

* ----------------------------------------------------------------------------
* Double injection, differential and common mode
* ----------------------------------------------------------------------------
* The default gmin across every junction would leak vctl and the integrator
* inputs, which only hold charge, and bend the loop gain below 1 kHz.
.options gmin=1e-15

* Each mode takes a voltage run and a current run. With the probe current
* into the OTA side ja and into the load side jb, tv = -va/vb and ti = ja/jb,
* and T = (tv*ti - 1)/(tv + ti + 2).
.control
set wr_singlescale
set wr_vecnames

* differential, voltage
alter @vp1p[acmag] = 0.5
alter @vp1n[acmag] = 0.5
alter @vp1n[acphase] = 180
alter @vp2p[acmag] = 0.5
alter @vp2n[acmag] = 0.5
alter @vp2n[acphase] = 180
ac dec 20 10 1g
let tv1 = -(v(o1p)-v(o1n))/(v(o1pl)-v(o1nl))
let tv2 = -(v(o2p)-v(o2n))/(v(o2pl)-v(o2nl))

* differential, current
alter @vp1p[acmag] = 0
alter @vp1n[acmag] = 0
alter @vp2p[acmag] = 0
alter @vp2n[acmag] = 0
alter @ip1p[acmag] = 0.5
alter @ip1n[acmag] = 0.5
alter @ip1n[acphase] = 180
alter @ip2p[acmag] = 0.5
alter @ip2n[acmag] = 0.5
alter @ip2n[acphase] = 180
ac dec 20 10 1g
let ja1 = i(vp1p) - i(vp1n)
let ja2 = i(vp2p) - i(vp2n)
let ti1 = ja1/(1 - ja1)
let ti2 = ja2/(1 - ja2)
let t = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let re_t = real(t)
let im_t = imag(t)
wrdata loop_dm_ota1.txt re_t im_t
let t = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let re_t = real(t)
let im_t = imag(t)
wrdata loop_dm_ota2.txt re_t im_t

* common mode, voltage
alter @ip1p[acmag] = 0
alter @ip1n[acmag] = 0
alter @ip2p[acmag] = 0
alter @ip2n[acmag] = 0
alter @vp1p[acmag] = 0.5
alter @vp1n[acmag] = 0.5
alter @vp1n[acphase] = 0
alter @vp2p[acmag] = 0.5
alter @vp2n[acmag] = 0.5
alter @vp2n[acphase] = 0
ac dec 20 10 1g
let tv1 = -(v(o1p)+v(o1n))/(v(o1pl)+v(o1nl))
let tv2 = -(v(o2p)+v(o2n))/(v(o2pl)+v(o2nl))

* common mode, current
alter @vp1p[acmag] = 0
alter @vp1n[acmag] = 0
alter @vp2p[acmag] = 0
alter @vp2n[acmag] = 0
alter @ip1p[acmag] = 0.5
alter @ip1n[acmag] = 0.5
alter @ip1n[acphase] = 0
alter @ip2p[acmag] = 0.5
alter @ip2n[acmag] = 0.5
alter @ip2n[acphase] = 0
ac dec 20 10 1g
let ja1 = i(vp1p) + i(vp1n)
let ja2 = i(vp2p) + i(vp2n)
let ti1 = ja1/(1 - ja1)
let ti2 = ja2/(1 - ja2)
let t = (ac3.tv1*ti1 - 1)/(ac3.tv1 + ti1 + 2)
let re_t = real(t)
let im_t = imag(t)
wrdata loop_cm_ota1.txt re_t im_t
let t = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let re_t = real(t)
let im_t = imag(t)
wrdata loop_cm_ota2.txt re_t im_t
.endc
.end
