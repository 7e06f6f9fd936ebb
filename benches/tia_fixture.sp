* ============================================================================
* tia_fixture.sp : photodiode, bias and load around the TIA
* ============================================================================
* Included by the TIA benches after spice/tia.spice. A bench whose run sees
* the modulator's load adds Cs1 itself.

* ----------------------------------------------------------------------------
* Supply, bias and common mode
* ----------------------------------------------------------------------------
vsup   vdd   0     {vdd}
ibias  vdd   ib    dc 5u
rvcmt  vdd   vcm   50k
rvcmb  vcm   0     50k
cvcm   vcm   0     4p

* ----------------------------------------------------------------------------
* Photodiode
* ----------------------------------------------------------------------------
cpd    iinp  iinn  50p
ipd    iinn  iinp  dc 0 ac 1

* ----------------------------------------------------------------------------
* Code, 0 to start
* ----------------------------------------------------------------------------
vd0    d0    0     dc 0
vd1    d1    0     dc 0
vd2    d2    0     dc 0
vd3    d3    0     dc 0
vd4    d4    0     dc 0
vd5    d5    0     dc 0

* ----------------------------------------------------------------------------
* TIA
* ----------------------------------------------------------------------------
xtia   vdd 0 iinp iinn outp outn vcm ib d0 d1 d2 d3 d4 d5 tia

* Start at mid-supply so that the first point converges without gmin
* stepping. After a gmin-stepped first point, ngspice predicts every later
* point from stale states and steps gmin again each time, about ten times
* slower.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(iinp)={vdd/2} v(iinn)={vdd/2}
