Bias start-up from supply ramps and dips against a forced-start copy
* ============================================================================
* startup.sp : bias block started by supply ramps and dips
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Every case is read 50 us after its ramp ends or its rail is back. A dip
* is judged against the same copy just before the rail falls.
.param tfast   = 1u
.param tslow   = 100u
.param tlong   = 1m
.param tfirst  = 10u
.param tdip    = 200u
.param vpart   = 1.2
.param tread   = 50u
.param tstop   = {tlong + tread + 10u}

.csparam read_fast    = {tfast + tread}
.csparam read_slow    = {tslow + tread}
.csparam read_long    = {tlong + tread}
.csparam read_first   = {tfirst + tread}
.csparam before_dip   = {tdip - 1u}
.csparam read_dip     = {tdip + 40u + tread}
.csparam read_partial = {tdip + 22u + tread}
.csparam tstop        = {tstop}

* ----------------------------------------------------------------------------
* Supplies, each through 10 ohm
* ----------------------------------------------------------------------------
vfast    fast_source     0  pwl(0 0 {tfast} {vdd})
rfast    fast_source     vdd_fast     10
vslow    slow_source     0  pwl(0 0 {tslow} {vdd})
rslow    slow_source     vdd_slow     10
vlong    long_source     0  pwl(0 0 {tlong} {vdd})
rlong    long_source     vdd_long     10

* The full dip falls in 10 us and rises in 10 us, the edges of a regulator
* whose output capacitance is drained by the load and recharged at its
* current limit. The rail sits at 0 V from 210 us to 230 us.
vdip     dip_source      0  pwl(0 0 {tfirst} {vdd} {tdip} {vdd} {tdip + 10u} 0 {tdip + 30u} 0 {tdip + 40u} {vdd})
rdip     dip_source      vdd_dip      10

* partial dip to 1.2 V for 20 us, 1 us edges
vpartial partial_source  0  pwl(0 0 {tfirst} {vdd} {tdip} {vdd} {tdip + 1u} {vpart} {tdip + 21u} {vpart} {tdip + 22u} {vdd})
rpartial partial_source  vdd_partial  10

vforced  forced_source   0  dc {vdd}
rforced  forced_source   vdd_forced   10

* ----------------------------------------------------------------------------
* Bias copies with their consumer loads
* ----------------------------------------------------------------------------
* Each copy drives diode loads at the current density of the consumers'
* mirror inputs.
.subckt loaded_bias supply
xbias   supply  0  tia  ota1  ota2  vcm  bias
vtia    tia     tia_load   0
vota1   ota1    ota1_load  0
vota2   ota2    ota2_load  0
xltia   tia_load   tia_load   0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
xlota1  ota1_load  ota1_load  0  0  sky130_fd_pr__nfet_01v8  w=9.6  l=2  ad=2.784  as=2.784  pd=19.78  ps=19.78
xlota2  ota2_load  ota2_load  0  0  sky130_fd_pr__nfet_01v8  w=2    l=2  ad=0.58   as=0.58   pd=4.58   ps=4.58
cvcm    vcm     0          4p
.ends loaded_bias

xfast     vdd_fast     loaded_bias
xslow     vdd_slow     loaded_bias
xlong     vdd_long     loaded_bias
xdip      vdd_dip      loaded_bias
xpartial  vdd_partial  loaded_bias
xforced   vdd_forced   loaded_bias

* Forced start. 1 uA into the loop node for the first 5 us starts this copy
* without its own kick, so its current is the block's started operating
* point at the corner, whatever the start-up circuit does.
iforce   0  xforced.xbias.loop  pwl(0 1u 5u 1u 6u 0)

* ----------------------------------------------------------------------------
* Run and readings
* ----------------------------------------------------------------------------
.control
set num_threads=1
save i(v.xfast.vtia) i(v.xslow.vtia) i(v.xlong.vtia) i(v.xdip.vtia) i(v.xpartial.vtia) i(v.xforced.vtia) i(v.xforced.vota1) i(v.xforced.vota2) i(vforced) v(xforced.vcm)
tran 1u $&tstop 0 0.1u

let fast     = i(v.xfast.vtia)
let slow     = i(v.xslow.vtia)
let long     = i(v.xlong.vtia)
let dip      = i(v.xdip.vtia)
let partial  = i(v.xpartial.vtia)
let forced   = i(v.xforced.vtia)
let ota1     = i(v.xforced.vota1)
let ota2     = i(v.xforced.vota2)
let supply   = -i(vforced)
let vcm      = v(xforced.vcm)
set wr_singlescale
set wr_vecnames
wrdata startup.txt fast slow long dip partial forced ota1 ota2 supply vcm

* start: case, column, read; dip: case, column, before, read
echo "start fast_ramp fast $&read_fast" > startup_setup.txt
echo "start slow_ramp slow $&read_slow" >> startup_setup.txt
echo "start long_ramp long $&read_long" >> startup_setup.txt
echo "start dip_first_start dip $&read_first" >> startup_setup.txt
echo "start partial_first_start partial $&read_first" >> startup_setup.txt
echo "dip full_dip dip $&before_dip $&read_dip" >> startup_setup.txt
echo "dip partial_dip partial $&before_dip $&read_partial" >> startup_setup.txt
.endc

.end
