* codestep : whole channel through offset DAC code steps and reset pulses

* ----------------------------------------------------------------------------
* Timing, in clocks from the first rising edge
* ----------------------------------------------------------------------------
* The power-up reset is released at kup. Code changes follow at k1 to k6,
* 5 ns after a rising edge, as flip-flop outputs would. Each change but the
* one at k6 raises RST for nreset clocks. The changes at k2 and k5 only set
* up the next step. The last nsteady clocks before k2, k4, k5 and kend are
* settled conversion at the code then applied. A second-order loop idles in
* patterns that depend on its past, so every steady window at a code adds to
* the range that the steps to that code are held to.
.param tclk    = 1.953125u
.param tramp   = 10u
.param tstart  = 12u
.param tq      = 5n
.param tedge   = 1n
.param nreset  = 4
.param nsteady = 24
.param kup     = 24
.param k1      = 40
.param k2      = 96
.param k3      = 112
.param k4      = 168
.param k5      = 224
.param k6      = 264
.param kend    = 368
.param iped    = 0

.param tup     = {tstart + kup * tclk + tq}
.param t1      = {tstart + k1 * tclk + tq}
.param t2      = {tstart + k2 * tclk + tq}
.param t3      = {tstart + k3 * tclk + tq}
.param t4      = {tstart + k4 * tclk + tq}
.param t5      = {tstart + k5 * tclk + tq}
.param t6      = {tstart + k6 * tclk + tq}
.param treset  = {nreset * tclk}
.param tstop   = {tstart + kend * tclk}

.csparam tclk    = {tclk}
.csparam tstart  = {tstart}
.csparam vsupply = {vdd}
.csparam nreset  = {nreset}
.csparam nsteady = {nsteady}
.csparam k1      = {k1}
.csparam k2      = {k2}
.csparam k3      = {k3}
.csparam k4      = {k4}
.csparam k5      = {k5}
.csparam k6      = {k6}
.csparam kend    = {kend}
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
vrst  rstdrv 0 pwl(0 0 {tramp} {vdd} {tup} {vdd} {tup + tedge} 0
+                  {t1} 0 {t1 + tedge} {vdd} {t1 + treset} {vdd} {t1 + treset + tedge} 0
+                  {t2} 0 {t2 + tedge} {vdd} {t2 + treset} {vdd} {t2 + treset + tedge} 0
+                  {t3} 0 {t3 + tedge} {vdd} {t3 + treset} {vdd} {t3 + treset + tedge} 0
+                  {t4} 0 {t4 + tedge} {vdd} {t4 + treset} {vdd} {t4 + treset + tedge} 0
+                  {t5} 0 {t5 + tedge} {vdd} {t5 + treset} {vdd} {t5 + treset + tedge} 0)
rrst  rstdrv rst 100
crst  rst 0 2p

* ----------------------------------------------------------------------------
* Code from the calibration logic
* ----------------------------------------------------------------------------
* Codes 0, 32, 63, 31, 32, 0 and 32 from power-up and at k1 to k6. D0 to D4
* move together.
vlow  lowdrv 0 pwl(0 0 {t2} 0 {t2 + tedge} {vdd} {t4} {vdd} {t4 + tedge} 0)
vmsb  msbdrv 0 pwl(0 0 {t1} 0 {t1 + tedge} {vdd} {t3} {vdd} {t3 + tedge} 0
+                  {t4} 0 {t4 + tedge} {vdd} {t5} {vdd} {t5 + tedge} 0
+                  {t6} 0 {t6 + tedge} {vdd})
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
* Codes 31 and 32 null within half an LSB of zero input.
cpd   iinp iinn 50p
ipd   iinn iinp dc {iped}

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

.control
set num_threads=1
save v(clk) v(rst) v(bs) v(xchan.xdsm.o2p) v(xchan.xdsm.o2n)
tran 100n $&tstop
let clock  = v(clk)
let reset  = v(rst)
let stream = v(bs)
let out2   = v(xchan.xdsm.o2p) - v(xchan.xdsm.o2n)
set wr_singlescale
set wr_vecnames
wrdata codestep.txt clock reset stream out2

* step: from, to, change, reset clocks, end; steady: code, first, last
let s2 = k2 - nsteady
let s4 = k4 - nsteady
let s5 = k5 - nsteady
let s6 = kend - nsteady
echo "clock_period $&tclk" > codestep_setup.txt
echo "clock_start $&tstart" >> codestep_setup.txt
echo "vdd $&vsupply" >> codestep_setup.txt
echo "step 0 32 $&k1 $&nreset $&k2" >> codestep_setup.txt
echo "step 63 31 $&k3 $&nreset $&k4" >> codestep_setup.txt
echo "step 31 32 $&k4 $&nreset $&k5" >> codestep_setup.txt
echo "step 0 32 $&k6 0 $&kend" >> codestep_setup.txt
echo "steady 32 $&s2 $&k2" >> codestep_setup.txt
echo "steady 31 $&s4 $&k4" >> codestep_setup.txt
echo "steady 32 $&s5 $&k5" >> codestep_setup.txt
echo "steady 32 $&s6 $&kend" >> codestep_setup.txt
.endc
.end
