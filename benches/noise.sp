noise : input-referred current noise of the TIA with the photodiode

.csparam vsupply = {vdd}

.include ../spice/tia.spice
.include ../spice/tia_fb.spice
.include tia_fixture.sp

* Cs1 as drawn in the modulator, two units a side
xcs1pa outp  vcm   sky130_fd_pr__cap_mim_m3_1 w=84.7 l=84.7
xcs1pb outp  vcm   sky130_fd_pr__cap_mim_m3_1 w=84.7 l=84.7
xcs1na outn  vcm   sky130_fd_pr__cap_mim_m3_1 w=84.7 l=84.7
xcs1nb outn  vcm   sky130_fd_pr__cap_mim_m3_1 w=84.7 l=84.7

.control
set wr_singlescale
set wr_vecnames

* The integrated plot is the current one after each noise run, so
* inoise_total is read there without naming the plot.
* The spectrum plot is the one made just before it, so setplot previous
* reaches it for wrdata.

* code 0
noise v(outp,outn) ipd dec 20 10 2k
let in_rms_pa = inoise_total * 1e12
print in_rms_pa
setplot previous
wrdata noise_code0.txt inoise_spectrum

* code 31
alter vd0 dc = $&vsupply
alter vd1 dc = $&vsupply
alter vd2 dc = $&vsupply
alter vd3 dc = $&vsupply
alter vd4 dc = $&vsupply
noise v(outp,outn) ipd dec 20 10 2k
let in_rms_pa = inoise_total * 1e12
print in_rms_pa
setplot previous
wrdata noise_code31.txt inoise_spectrum

* code 63
alter vd5 dc = $&vsupply
noise v(outp,outn) ipd dec 20 10 2k
let in_rms_pa = inoise_total * 1e12
print in_rms_pa
setplot previous
wrdata noise_code63.txt inoise_spectrum
.endc
.end
