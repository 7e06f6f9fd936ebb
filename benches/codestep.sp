Whole channel through offset DAC code steps and reset pulses
* ============================================================================
* codestep.sp : modulator recovery after offset DAC code steps
* ============================================================================

* ----------------------------------------------------------------------------
* Timing, in clocks from the first rising edge
* ----------------------------------------------------------------------------
* The power-up reset is released at kup. Code changes follow at k1 to k7,
* 5 ns after a rising edge, as flip-flop outputs would, and each raises RST
* for nreset clocks, as the sequencer's hold does. The changes at k2 and k5
* only set up the next step, and k5 also moves the photodiode pedestal to
* iped for the full-span steps at k6 and k7. Each judged step is watched
* until the next change, and the TIA output of its last nsettled clocks is
* taken as settled.
.param tclk     = 1.953125u
.param tramp    = 10u
.param tstart   = 12u
.param tq       = 5n
.param tedge    = 1n
.param nreset   = 8
.param nsettled = 16
.param kup      = 20
.param k1       = 24
.param k2       = 88
.param k3       = 104
.param k4       = 168
.param k5       = 232
.param k6       = 248
.param k7       = 312
.param kend     = 376
.param iped     = -75n

.param tup      = {tstart + kup * tclk + tq}
.param t1       = {tstart + k1 * tclk + tq}
.param t2       = {tstart + k2 * tclk + tq}
.param t3       = {tstart + k3 * tclk + tq}
.param t4       = {tstart + k4 * tclk + tq}
.param t5       = {tstart + k5 * tclk + tq}
.param t6       = {tstart + k6 * tclk + tq}
.param t7       = {tstart + k7 * tclk + tq}
.param treset   = {nreset * tclk}
.param tstop    = {tstart + (kend + 0.75) * tclk}

.csparam tclk     = {tclk}
.csparam tstart   = {tstart}
.csparam vsupply  = {vdd}
.csparam nreset   = {nreset}
.csparam nsettled = {nsettled}
.csparam k1       = {k1}
.csparam k2       = {k2}
.csparam k3       = {k3}
.csparam k4       = {k4}
.csparam k5       = {k5}
.csparam k6       = {k6}
.csparam k7       = {k7}
.csparam kend     = {kend}
.csparam iped     = {iped}
.csparam tstop    = {tstop}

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
vrst  rstdrv 0 pwl(0 0 {tramp} {vdd} {tup} {vdd} {tup + tedge} 0
+                  {t1} 0 {t1 + tedge} {vdd} {t1 + treset} {vdd} {t1 + treset + tedge} 0
+                  {t2} 0 {t2 + tedge} {vdd} {t2 + treset} {vdd} {t2 + treset + tedge} 0
+                  {t3} 0 {t3 + tedge} {vdd} {t3 + treset} {vdd} {t3 + treset + tedge} 0
+                  {t4} 0 {t4 + tedge} {vdd} {t4 + treset} {vdd} {t4 + treset + tedge} 0
+                  {t5} 0 {t5 + tedge} {vdd} {t5 + treset} {vdd} {t5 + treset + tedge} 0
+                  {t6} 0 {t6 + tedge} {vdd} {t6 + treset} {vdd} {t6 + treset + tedge} 0
+                  {t7} 0 {t7 + tedge} {vdd} {t7 + treset} {vdd} {t7 + treset + tedge} 0)
rrst  rstdrv rst 100
crst  rst 0 2p

* ----------------------------------------------------------------------------
* Code from the calibration logic
* ----------------------------------------------------------------------------
* Codes 0, 32, 63, 31, 32, 0, 63 and 0 from power-up and at k1 to k7. D0 to
* D4 move together.
vlow  lowdrv 0 pwl(0 0 {t2} 0 {t2 + tedge} {vdd} {t4} {vdd} {t4 + tedge} 0
+                  {t6} 0 {t6 + tedge} {vdd} {t7} {vdd} {t7 + tedge} 0)
vmsb  msbdrv 0 pwl(0 0 {t1} 0 {t1 + tedge} {vdd} {t3} {vdd} {t3 + tedge} 0
+                  {t4} 0 {t4 + tedge} {vdd} {t5} {vdd} {t5 + tedge} 0
+                  {t6} 0 {t6 + tedge} {vdd} {t7} {vdd} {t7 + tedge} 0)
rd0   lowdrv d0 1k
rd1   lowdrv d1 1k
rd2   lowdrv d2 1k
rd3   lowdrv d3 1k
rd4   lowdrv d4 1k
rd5   msbdrv d5 1k
cd0   d0 0 20f
cd1   d1 0 20f
cd2   d2 0 20f
cd3   d3 0 20f
cd4   d4 0 20f
cd5   d5 0 20f

* ----------------------------------------------------------------------------
* Photodiode, 50 pF across the inputs
* ----------------------------------------------------------------------------
* No pedestal until k5, where codes 31 and 32 null within half an LSB. The
* pedestal of iped then moves in 1 us with the code change to 0.
cpd   iinp iinn 50p
ipd   iinn iinp pwl(0 0 {t5} 0 {t5 + 1u} {iped})

* ----------------------------------------------------------------------------
* Channel and its load
* ----------------------------------------------------------------------------
.include ../spice/tia.spice
.include ../spice/dsm.spice
.include ../spice/isasigma.spice
xchan vdd 0 iinp iinn clk rst d0 d1 d2 d3 d4 d5 bs isasigma
cbs   bs 0 2p

* Damped trapezoidal integration, as in the chain bench
.options xmu=0.2

* KLU sparse solver, as in the chain bench
.options klu

.control
set num_threads=1
save v(clk) v(rst) v(bs) v(xchan.outp) v(xchan.outn) v(xchan.xdsm.o2p) v(xchan.xdsm.o2n)
tran 100n $&tstop
let clock  = v(clk)
let reset  = v(rst)
let stream = v(bs)
let tia    = v(xchan.outp) - v(xchan.outn)
let out2   = v(xchan.xdsm.o2p) - v(xchan.xdsm.o2n)
set wr_singlescale
set wr_vecnames
wrdata codestep.txt clock reset stream tia out2

* step: from, to, change, reset clocks, end, pedestal
let nopedestal = 0
echo "clock_period $&tclk" > codestep_setup.txt
echo "clock_start $&tstart" >> codestep_setup.txt
echo "vdd $&vsupply" >> codestep_setup.txt
echo "settled_clocks $&nsettled" >> codestep_setup.txt
echo "step 0 32 $&k1 $&nreset $&k2 $&nopedestal" >> codestep_setup.txt
echo "step 63 31 $&k3 $&nreset $&k4 $&nopedestal" >> codestep_setup.txt
echo "step 31 32 $&k4 $&nreset $&k5 $&nopedestal" >> codestep_setup.txt
echo "step 0 63 $&k6 $&nreset $&k7 $&iped" >> codestep_setup.txt
echo "step 63 0 $&k7 $&nreset $&kend $&iped" >> codestep_setup.txt
.endc
.end
