Bias start-up from supply ramps of 1 us, 100 us and 1 ms and after a dip
* ============================================================================
* startup.sp : bias block started by supply ramps and a dip
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vfast   fast_source  0             pwl(0 0 1u {vdd})
rfast   fast_source  vdd_fast      10
vslow   slow_source  0             pwl(0 0 100u {vdd})
rslow   slow_source  vdd_slow      10
vlong   long_source  0             pwl(0 0 1m {vdd})
rlong   long_source  vdd_long      10

* The dip falls in 10 us and rises in 10 us, the edges of a regulator whose
* output capacitance is drained by the load and recharged at its current
* limit. The rail sits at 0 V from 210 us to 230 us.
vdip    dip_source   0             pwl(0 0 10u {vdd} 200u {vdd} 210u 0 230u 0 240u {vdd})
rdip    dip_source   vdd_dip       10

* ----------------------------------------------------------------------------
* Fast ramp
* ----------------------------------------------------------------------------
xfast   vdd_fast  0  tia_fast  ota1_fast  ota2_fast  vcm_fast  bias

* consumer mirror inputs, IBOTA1 load at the same current density
vtfast  tia_fast        tia_load_fast   0
vafast  ota1_fast       ota1_load_fast  0
vbfast  ota2_fast       ota2_load_fast  0
xltf    tia_load_fast   tia_load_fast   0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlaf    ota1_load_fast  ota1_load_fast  0  0  sky130_fd_pr__nfet_01v8  w=4.8  l=2  ad=1.392  as=1.392  pd=10.18  ps=10.18
xlbf    ota2_load_fast  ota2_load_fast  0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
cvf     vcm_fast        0               4p

* ----------------------------------------------------------------------------
* Slow ramp
* ----------------------------------------------------------------------------
xslow   vdd_slow  0  tia_slow  ota1_slow  ota2_slow  vcm_slow  bias

vtslow  tia_slow        tia_load_slow   0
vaslow  ota1_slow       ota1_load_slow  0
vbslow  ota2_slow       ota2_load_slow  0
xlts    tia_load_slow   tia_load_slow   0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlas    ota1_load_slow  ota1_load_slow  0  0  sky130_fd_pr__nfet_01v8  w=4.8  l=2  ad=1.392  as=1.392  pd=10.18  ps=10.18
xlbs    ota2_load_slow  ota2_load_slow  0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
cvs     vcm_slow        0               4p

* ----------------------------------------------------------------------------
* Ramp of 1 ms
* ----------------------------------------------------------------------------
xlong   vdd_long  0  tia_long  ota1_long  ota2_long  vcm_long  bias

vtlong  tia_long        tia_load_long   0
valong  ota1_long       ota1_load_long  0
vblong  ota2_long       ota2_load_long  0
xltl    tia_load_long   tia_load_long   0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlal    ota1_load_long  ota1_load_long  0  0  sky130_fd_pr__nfet_01v8  w=4.8  l=2  ad=1.392  as=1.392  pd=10.18  ps=10.18
xlbl    ota2_load_long  ota2_load_long  0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
cvl     vcm_long        0               4p

* ----------------------------------------------------------------------------
* Dip after start
* ----------------------------------------------------------------------------
xdip    vdd_dip  0  tia_dip  ota1_dip  ota2_dip  vcm_dip  bias

vtdip   tia_dip         tia_load_dip    0
vadip   ota1_dip        ota1_load_dip   0
vbdip   ota2_dip        ota2_load_dip   0
xltd    tia_load_dip    tia_load_dip    0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlad    ota1_load_dip   ota1_load_dip   0  0  sky130_fd_pr__nfet_01v8  w=4.8  l=2  ad=1.392  as=1.392  pd=10.18  ps=10.18
xlbd    ota2_load_dip   ota2_load_dip   0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
cvd     vcm_dip         0               4p

* ----------------------------------------------------------------------------
* Ramps and figures
* ----------------------------------------------------------------------------
* The results are resampled on a 1 us grid and read by index, so that no
* measure line prints a stray figure. Each ramp is read 50 us and 500 us
* after its end, and the dip 50 us and 500 us after the rail is back.
.control
set num_threads=1
save i(vtfast) i(vafast) i(vbfast) i(vtslow) i(vtlong) i(vtdip) i(vfast) v(vcm_fast)

tran 1u 1550u 0 0.1u
linearize

let early_fast     = i(vtfast)[51]
let started_fast   = i(vtfast)[501]
let early_slow     = i(vtslow)[150]
let started_slow   = i(vtslow)[600]
let early_long     = i(vtlong)[1050]
let started_long   = i(vtlong)[1500]
let early_dip      = i(vtdip)[290]
let started_dip    = i(vtdip)[740]
let ratio_fast     = early_fast / started_fast
let ratio_slow     = early_slow / started_slow
let ratio_long     = early_long / started_long
let ratio_dip      = early_dip / started_dip

let tia_current    = started_fast * 1e6
let ota1_current   = i(vafast)[501] * 1e6
let ota2_current   = i(vbfast)[501] * 1e6
let supply_current = -i(vfast)[501] * 1e6
let vcm_started    = v(vcm_fast)[501]

echo "ratio = $&ratio_fast"
echo "ratio = $&ratio_slow"
echo "ratio = $&ratio_long"
echo "ratio = $&ratio_dip"
echo "ib_ua = $&tia_current"
echo "iota1_ua = $&ota1_current"
echo "iota2_ua = $&ota2_current"
echo "idd_ua = $&supply_current"
echo "vcm_v = $&vcm_started"
.endc

.end
