dacspan : null current of the TIA at the two ends of the code span

.csparam vsupply = {vdd}

.include ../spice/tia.spice
.include tia_fixture.sp

* Steps of 5 nA, which the linear interpolation of the null resolves to
* well under 0.1 nA. On some mismatch draws of the extracted core every
* sweep point falls back to gmin stepping, so the point count sets the run
* time.
.control
set wr_singlescale
set wr_vecnames

* code 0
dc ipd -250n 250n 5n
let vdiff = v(outp) - v(outn)
wrdata dacspan_code0.txt vdiff

* code 63
alter vd0 dc = $&vsupply
alter vd1 dc = $&vsupply
alter vd2 dc = $&vsupply
alter vd3 dc = $&vsupply
alter vd4 dc = $&vsupply
alter vd5 dc = $&vsupply
dc ipd -250n 250n 5n
let vdiff = v(outp) - v(outn)
wrdata dacspan_code63.txt vdiff
.endc
.end
