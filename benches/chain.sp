* chain : whole channel from a supply ramp, three DC inputs

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Each input holds for settle + count clocks. The clock starts once the
* supply ramp has ended, as a microcontroller's would after its reset. RST
* stays high for nreset clocks after that, until the TIA has settled, and
* falls 5 ns after a rising clock edge, as a flip-flop output would.
.param tclk    = 1.953125u
.param tramp   = 10u
.param tstart  = 12u
.param nreset  = 24
.param treset  = {tstart + nreset * tclk + 5n}
.param nsettle = 32
.param ncount  = 256
.param tseg    = {(nsettle + ncount) * tclk}
.param tstop   = {tstart + nreset * tclk + 3 * tseg}
.param iin1    = -100n
.param iin2    = 0
.param iin3    = 100n
.param tedge   = 0.5u

.csparam tclk    = {tclk}
.csparam tstart  = {tstart}
.csparam nreset  = {nreset}
.csparam nsettle = {nsettle}
.csparam ncount  = {ncount}
.csparam vsupply = {vdd}
.csparam iin1    = {iin1}
.csparam iin2    = {iin2}
.csparam iin3    = {iin3}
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
* Reset from the calibration logic's hold output
* ----------------------------------------------------------------------------
* hold is high while the microcontroller's reset is low, so RST rises with
* the supply and is released once, synchronously.
vrst  rstdrv 0 pwl(0 0 {tramp} {vdd} {treset} {vdd} {treset + 2n} 0)
rrst  rstdrv rst 100
crst  rst 0 2p

* ----------------------------------------------------------------------------
* Photodiode, 50 pF across the inputs
* ----------------------------------------------------------------------------
.param tinput = {tstart + nreset * tclk}
cpd   iinp iinn 50p
ipd   iinn iinp pwl(0 {iin1}
+                   {tinput + tseg} {iin1} {tinput + tseg + tedge} {iin2}
+                   {tinput + 2 * tseg} {iin2} {tinput + 2 * tseg + tedge} {iin3})

* ----------------------------------------------------------------------------
* Replica of one feedback resistor
* ----------------------------------------------------------------------------
* Same geometry as the TIA's Rf at the same corner, so the bench can tell the
* resistor's share of the gain error. 1 uA gives about 0.2 V.
irf   0    rfa  1u
xrrep rfa  0    0    sky130_fd_pr__res_high_po w=0.69 l=426.1

* ----------------------------------------------------------------------------
* Code 32, held by the calibration logic's outputs
* ----------------------------------------------------------------------------
rd0   d0 0   1k
rd1   d1 0   1k
rd2   d2 0   1k
rd3   d3 0   1k
rd4   d4 0   1k
rd5   d5 vdd 1k

* ----------------------------------------------------------------------------
* Channel and its load
* ----------------------------------------------------------------------------
.include ../spice/tia.spice
.include ../spice/dsm.spice
.include ../spice/isasigma.spice
xchan vdd 0 iinp iinn clk rst d0 d1 d2 d3 d4 d5 bs isasigma
cbs   bs 0 2p

* Damped trapezoidal integration. Plain trapezoidal integration rings on
* the switch time constants and leaves the sampled plates millivolts off.
.options xmu=0.2

* KLU, the sparse solver that took 16 % off a 72-clock run of the whole
* channel at tt.
.options klu

.control
set num_threads=1
save v(clk) v(bs) vsup#branch v(xchan.vcm) v(rfa)
tran 100n $&tstop
let clock  = v(clk)
let stream = v(bs)
let isup   = -vsup#branch
let vcm    = v(xchan.vcm)
let drop   = v(rfa)
let rf     = drop[length(drop) - 1] / 1u
set wr_singlescale
set wr_vecnames
wrdata chain.txt clock stream isup vcm
echo "clock_period $&tclk" > chain_setup.txt
echo "clock_start $&tstart" >> chain_setup.txt
echo "reset_clocks $&nreset" >> chain_setup.txt
echo "feedback_ohm $&rf" >> chain_setup.txt
echo "settle_clocks $&nsettle" >> chain_setup.txt
echo "count_clocks $&ncount" >> chain_setup.txt
echo "vdd $&vsupply" >> chain_setup.txt
echo "inputs $&iin1 $&iin2 $&iin3" >> chain_setup.txt
.endc
.end
