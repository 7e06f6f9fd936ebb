* sine : whole channel on transistors, -6 dBFS sine, 2048 bits

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The clock starts once the supply ramp has ended. RST falls nreset clocks
* later, 5 ns after a rising edge, the next nwait bits are dropped and
* nbits are read. The sine has a whole number of cycles in the record.
.param tclk    = 1.953125u
.param tramp   = 10u
.param tstart  = 12u
.param tq      = 5n
.param tedge   = 2n
.param nreset  = 24
.param nwait   = 64
.param nbits   = 2048
.param ncycles = 3
.param iamp    = 100n
.param fsig    = {ncycles / (nbits * tclk)}
.param treset  = {tstart + nreset * tclk + tq}
.param tstop   = {tstart + (nreset + nwait + nbits + 0.75) * tclk}

.csparam tclk    = {tclk}
.csparam tstart  = {tstart}
.csparam nreset  = {nreset}
.csparam nwait   = {nwait}
.csparam nbits   = {nbits}
.csparam ncycles = {ncycles}
.csparam iamp    = {iamp}
.csparam vsupply = {vdd}
.csparam tstop   = {tstop}

* ----------------------------------------------------------------------------
* Supply, from a regulator with 2 ohm output resistance
* ----------------------------------------------------------------------------
vsup  vreg 0 pwl(0 0 {tramp} {vdd})
rsup  vreg vdd 2
csup  vdd  0   100n

* ----------------------------------------------------------------------------
* Clock through the microcontroller pad
* ----------------------------------------------------------------------------
vclk  clkdrv 0 pulse(0 {vdd} {tstart} 2n 2n {tclk / 2 - 2n} {tclk})
rclk  clkdrv clk 100
cpad  clk 0 2p

* ----------------------------------------------------------------------------
* RST and code 32 through the logic's output buffers
* ----------------------------------------------------------------------------
* RST rises with the supply, as hold does while the host holds its reset.
vrst  rstdrv 0 pwl(0 0 {tramp} {vdd} {treset} {vdd} {treset + tedge} 0)
vone  onedrv 0 pwl(0 0 {tramp} {vdd})
xbrst rstdrv 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbd0  0      0 0 vdd vdd d0  sky130_fd_sc_hd__buf_2
xbd1  0      0 0 vdd vdd d1  sky130_fd_sc_hd__buf_2
xbd2  0      0 0 vdd vdd d2  sky130_fd_sc_hd__buf_2
xbd3  0      0 0 vdd vdd d3  sky130_fd_sc_hd__buf_2
xbd4  0      0 0 vdd vdd d4  sky130_fd_sc_hd__buf_2
xbd5  onedrv 0 0 vdd vdd d5  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Photodiode, 50 pF across the inputs, sine without pedestal
* ----------------------------------------------------------------------------
cpd   iinp iinn 50p
ipd   iinn iinp sin(0 {iamp} {fsig} 0)

* ----------------------------------------------------------------------------
* Channel, and the flip-flop that BS drives
* ----------------------------------------------------------------------------
.include ../spice/tia.spice
.include ../spice/dsm.spice
.include ../spice/isasigma.spice
xchan vdd 0 iinp iinn clk rst d0 d1 d2 d3 d4 d5 bs isasigma
xbsff clk bs 0 0 vdd vdd bsq sky130_fd_sc_hd__dfxtp_1

* A tighter relative tolerance, because at the default of 1e-3 the
* integrator charges came out about 2 dB worse in SNDR.
.options xmu=0.2 reltol=1e-4
.options klu

.control
set num_threads=1
save v(clk) v(bsq) v(bs) v(xchan.xdsm.ph1e)
tran 100n $&tstop
let clock    = v(clk)
let captured = v(bsq)
let stream   = v(bs)
let decide   = v(xchan.xdsm.ph1e)
set wr_singlescale
set wr_vecnames
wrdata sine.txt clock captured stream decide
echo "clock_period $&tclk" > sine_setup.txt
echo "clock_start $&tstart" >> sine_setup.txt
echo "reset_clocks $&nreset" >> sine_setup.txt
echo "wait_clocks $&nwait" >> sine_setup.txt
echo "bits $&nbits" >> sine_setup.txt
echo "cycles $&ncycles" >> sine_setup.txt
echo "amplitude $&iamp" >> sine_setup.txt
echo "vdd $&vsupply" >> sine_setup.txt
.endc
.end
