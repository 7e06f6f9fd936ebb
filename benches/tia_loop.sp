tia_loop : differential and common-mode loop gain of the TIA

.csparam vsupply = {vdd}

.include ../spice/tia_fb.spice

* ----------------------------------------------------------------------------
* Supply and code
* ----------------------------------------------------------------------------
vsup      vdd       0         {vdd}
vd0       d0        0         dc 0
vd1       d1        0         dc 0
vd2       d2        0         dc 0
vd3       d3        0         dc 0
vd4       d4        0         dc 0
vd5       d5        0         dc 0

* ----------------------------------------------------------------------------
* Loop-gain probes
* ----------------------------------------------------------------------------
* Four copies of the TIA, one for each injection, so that both runs of the
* double-injection method come from a single AC analysis. Each probe sits
* between a tia_amp output and the tia_fb output that it drives, with Cs1
* on the tia_fb side. Common and differential mode differ only in the
* phase of the second injection. Cs1 is an ideal 28.8 pF a side, its drawn
* value at typical, so that alter can take it out. The corners move the
* drawn MIM by about 11 %, against the 100 pF a side of Co and Cf.

* ----------------------------------------------------------------------------
* Copy dv, differential mode, voltage injection
* ----------------------------------------------------------------------------
ibias_dv  vdd       ib_dv     dc 5u
rvcmt_dv  vdd       vcm_dv    50k
rvcmb_dv  vcm_dv    0         50k
cvcm_dv   vcm_dv    0         4p
cpd_dv    iinp_dv   iinn_dv   50p
ipd_dv    iinn_dv   iinp_dv   dc 0
xamp_dv   vdd 0 iinp_dv iinn_dv ap_dv an_dv vcm_dv ib_dv d0 d1 d2 d3 d4 d5 tia_amp
xfb_dv    iinp_dv iinn_dv fp_dv fn_dv 0 tia_fb
vprp_dv   fp_dv     ap_dv     dc 0 ac 1 0
vprn_dv   fn_dv     an_dv     dc 0 ac 1 180
cs1p_dv   fp_dv     vcm_dv    28.8p
cs1n_dv   fn_dv     vcm_dv    28.8p
.nodeset v(ap_dv)={vdd/2} v(an_dv)={vdd/2} v(iinp_dv)={vdd/2} v(iinn_dv)={vdd/2}

* ----------------------------------------------------------------------------
* Copy di, differential mode, current injection
* ----------------------------------------------------------------------------
ibias_di  vdd       ib_di     dc 5u
rvcmt_di  vdd       vcm_di    50k
rvcmb_di  vcm_di    0         50k
cvcm_di   vcm_di    0         4p
cpd_di    iinp_di   iinn_di   50p
ipd_di    iinn_di   iinp_di   dc 0
xamp_di   vdd 0 iinp_di iinn_di ap_di an_di vcm_di ib_di d0 d1 d2 d3 d4 d5 tia_amp
xfb_di    iinp_di iinn_di fp_di fn_di 0 tia_fb
vprp_di   fp_di     ap_di     dc 0
vprn_di   fn_di     an_di     dc 0
iinjp_di  0         ap_di     dc 0 ac 1 0
iinjn_di  0         an_di     dc 0 ac 1 180
cs1p_di   fp_di     vcm_di    28.8p
cs1n_di   fn_di     vcm_di    28.8p
.nodeset v(ap_di)={vdd/2} v(an_di)={vdd/2} v(iinp_di)={vdd/2} v(iinn_di)={vdd/2}

* ----------------------------------------------------------------------------
* Copy cv, common mode, voltage injection
* ----------------------------------------------------------------------------
ibias_cv  vdd       ib_cv     dc 5u
rvcmt_cv  vdd       vcm_cv    50k
rvcmb_cv  vcm_cv    0         50k
cvcm_cv   vcm_cv    0         4p
cpd_cv    iinp_cv   iinn_cv   50p
ipd_cv    iinn_cv   iinp_cv   dc 0
xamp_cv   vdd 0 iinp_cv iinn_cv ap_cv an_cv vcm_cv ib_cv d0 d1 d2 d3 d4 d5 tia_amp
xfb_cv    iinp_cv iinn_cv fp_cv fn_cv 0 tia_fb
vprp_cv   fp_cv     ap_cv     dc 0 ac 1 0
vprn_cv   fn_cv     an_cv     dc 0 ac 1 0
cs1p_cv   fp_cv     vcm_cv    28.8p
cs1n_cv   fn_cv     vcm_cv    28.8p
.nodeset v(ap_cv)={vdd/2} v(an_cv)={vdd/2} v(iinp_cv)={vdd/2} v(iinn_cv)={vdd/2}

* ----------------------------------------------------------------------------
* Copy ci, common mode, current injection
* ----------------------------------------------------------------------------
ibias_ci  vdd       ib_ci     dc 5u
rvcmt_ci  vdd       vcm_ci    50k
rvcmb_ci  vcm_ci    0         50k
cvcm_ci   vcm_ci    0         4p
cpd_ci    iinp_ci   iinn_ci   50p
ipd_ci    iinn_ci   iinp_ci   dc 0
xamp_ci   vdd 0 iinp_ci iinn_ci ap_ci an_ci vcm_ci ib_ci d0 d1 d2 d3 d4 d5 tia_amp
xfb_ci    iinp_ci iinn_ci fp_ci fn_ci 0 tia_fb
vprp_ci   fp_ci     ap_ci     dc 0
vprn_ci   fn_ci     an_ci     dc 0
iinjp_ci  0         ap_ci     dc 0 ac 1 0
iinjn_ci  0         an_ci     dc 0 ac 1 0
cs1p_ci   fp_ci     vcm_ci    28.8p
cs1n_ci   fn_ci     vcm_ci    28.8p
.nodeset v(ap_ci)={vdd/2} v(an_ci)={vdd/2} v(iinp_ci)={vdd/2} v(iinn_ci)={vdd/2}

.control
set wr_singlescale
set wr_vecnames

* Middlebrook's voltage and current return ratios combine into the loop
* gain T = (Tv Ti - 1) / (Tv + Ti + 2), closed loop = A / (1 + T).
define loopgain(tv, ti) (tv * ti - 1) / (tv + ti + 2)

* code 0, Cs1 on
ac dec 20 10 1g
let t = loopgain(-(v(ap_dv) - v(an_dv)) / (v(fp_dv) - v(fn_dv)), (2 + i(vprp_di) - i(vprn_di)) / (i(vprn_di) - i(vprp_di)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_dm_c0_cs1.txt re_t im_t
let t = loopgain(-(v(ap_cv) + v(an_cv)) / (v(fp_cv) + v(fn_cv)), (2 + i(vprp_ci) + i(vprn_ci)) / (-i(vprp_ci) - i(vprn_ci)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_cm_c0_cs1.txt re_t im_t

* code 0, Cs1 off
alter cs1p_dv = 1e-18
alter cs1n_dv = 1e-18
alter cs1p_di = 1e-18
alter cs1n_di = 1e-18
alter cs1p_cv = 1e-18
alter cs1n_cv = 1e-18
alter cs1p_ci = 1e-18
alter cs1n_ci = 1e-18
ac dec 20 10 1g
let t = loopgain(-(v(ap_dv) - v(an_dv)) / (v(fp_dv) - v(fn_dv)), (2 + i(vprp_di) - i(vprn_di)) / (i(vprn_di) - i(vprp_di)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_dm_c0_nocs1.txt re_t im_t
let t = loopgain(-(v(ap_cv) + v(an_cv)) / (v(fp_cv) + v(fn_cv)), (2 + i(vprp_ci) + i(vprn_ci)) / (-i(vprp_ci) - i(vprn_ci)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_cm_c0_nocs1.txt re_t im_t

* code 31, Cs1 off
alter vd0 dc = $&vsupply
alter vd1 dc = $&vsupply
alter vd2 dc = $&vsupply
alter vd3 dc = $&vsupply
alter vd4 dc = $&vsupply
ac dec 20 10 1g
let t = loopgain(-(v(ap_dv) - v(an_dv)) / (v(fp_dv) - v(fn_dv)), (2 + i(vprp_di) - i(vprn_di)) / (i(vprn_di) - i(vprp_di)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_dm_c31_nocs1.txt re_t im_t
let t = loopgain(-(v(ap_cv) + v(an_cv)) / (v(fp_cv) + v(fn_cv)), (2 + i(vprp_ci) + i(vprn_ci)) / (-i(vprp_ci) - i(vprn_ci)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_cm_c31_nocs1.txt re_t im_t

* code 31, Cs1 on
alter cs1p_dv = 14p
alter cs1n_dv = 14p
alter cs1p_di = 14p
alter cs1n_di = 14p
alter cs1p_cv = 14p
alter cs1n_cv = 14p
alter cs1p_ci = 14p
alter cs1n_ci = 14p
ac dec 20 10 1g
let t = loopgain(-(v(ap_dv) - v(an_dv)) / (v(fp_dv) - v(fn_dv)), (2 + i(vprp_di) - i(vprn_di)) / (i(vprn_di) - i(vprp_di)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_dm_c31_cs1.txt re_t im_t
let t = loopgain(-(v(ap_cv) + v(an_cv)) / (v(fp_cv) + v(fn_cv)), (2 + i(vprp_ci) + i(vprn_ci)) / (-i(vprp_ci) - i(vprn_ci)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_cm_c31_cs1.txt re_t im_t

* code 63, Cs1 on
alter vd5 dc = $&vsupply
ac dec 20 10 1g
let t = loopgain(-(v(ap_dv) - v(an_dv)) / (v(fp_dv) - v(fn_dv)), (2 + i(vprp_di) - i(vprn_di)) / (i(vprn_di) - i(vprp_di)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_dm_c63_cs1.txt re_t im_t
let t = loopgain(-(v(ap_cv) + v(an_cv)) / (v(fp_cv) + v(fn_cv)), (2 + i(vprp_ci) + i(vprn_ci)) / (-i(vprp_ci) - i(vprn_ci)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_cm_c63_cs1.txt re_t im_t

* code 63, Cs1 off
alter cs1p_dv = 1e-18
alter cs1n_dv = 1e-18
alter cs1p_di = 1e-18
alter cs1n_di = 1e-18
alter cs1p_cv = 1e-18
alter cs1n_cv = 1e-18
alter cs1p_ci = 1e-18
alter cs1n_ci = 1e-18
ac dec 20 10 1g
let t = loopgain(-(v(ap_dv) - v(an_dv)) / (v(fp_dv) - v(fn_dv)), (2 + i(vprp_di) - i(vprn_di)) / (i(vprn_di) - i(vprp_di)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_dm_c63_nocs1.txt re_t im_t
let t = loopgain(-(v(ap_cv) + v(an_cv)) / (v(fp_cv) + v(fn_cv)), (2 + i(vprp_ci) + i(vprn_ci)) / (-i(vprp_ci) - i(vprn_ci)))
let re_t = real(t)
let im_t = imag(t)
wrdata loop_cm_c63_nocs1.txt re_t im_t
.endc
.end
