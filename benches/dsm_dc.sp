dsm_dc: ones density and supply current of the modulator at three DC inputs

* ----------------------------------------------------------------------------
* Supplies, bias and VCM divider
* ----------------------------------------------------------------------------
vdsm   vdd   0  {vdd}
vaux   vaux  0  {vdd}
ibias1 vaux  ib1  dc 12u
ibias2 vaux  ib2  dc 5u
rcm1   vaux  vcm  100k
rcm2   vcm   0    100k
ccm    vcm   0    10p

* ----------------------------------------------------------------------------
* Clock and inputs
* ----------------------------------------------------------------------------
* Differential input -40 mV, 0 and +40 mV, 288 clocks each. Rising CLK edges
* start at T/2 + k*T.
vclk   clks  0  pulse(0 {vdd} 976.5625n 2n 2n 974.5625n 1.953125u)
rclk   clks  clk  1k
vinp   inps  0  pwl(0 {vdd/2-0.02} 562.5u {vdd/2-0.02} 562.6u {vdd/2} 1125u {vdd/2} 1125.1u {vdd/2+0.02})
vinn   inns  0  pwl(0 {vdd/2+0.02} 562.5u {vdd/2+0.02} 562.6u {vdd/2} 1125u {vdd/2} 1125.1u {vdd/2-0.02})
rinp   inps  inp  1k
rinn   inns  inn  1k
vrst   rsts  0  0
rrst   rsts  rst  1k

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
.include ../spice/dsm.spice
xdsm   vdd 0 inp inn vcm ib1 ib2 clk rst bs dsm
cbs    bs    0  20f

* Supply charge on 1 uF, read at the window edges. The source starts at 1 ns
* so that the operating point does not load qint.
bq     0     qint  i = -i(vdsm)*u(time-1n)
cq     qint  0     1u
rq     qint  0     1e9

* Plain trapezoidal steps ring on the short switch time constants and left
* the sampled plates of Cs1 up to 13 mV off at ss_cold, so xmu = 0.2 damps
* them. The looser absolute tolerances save a few percent. chgtol and trtol
* must stay at their defaults, because looser truncation limits let the
* steps grow while the switches open and lost up to 4% of the charge.
.options abstol=1e-10 vntol=1e-5 xmu=0.2

.control
tran 488.28125n 1688u

* Samples every T/4, so index 2 + 4k falls on the k-th rising CLK edge
linearize v(bs) v(qint) v(vdd) v(xdsm.o1p) v(xdsm.o1n) v(xdsm.o2p) v(xdsm.o2n)
wrdata integrators.txt v(xdsm.o1p) v(xdsm.o1n) v(xdsm.o2p) v(xdsm.o2n) v(bs)
let bsl = v(bs)
let ql = v(qint)
let vsup = v(vdd)
let vs = vsup[0]
let fs = 0.0889*vs

* Ones in clocks 32 to 287 of each input
let ones = vector(3)*0
let seg = 0
while seg < 3
  let k = 0
  let count = 0
  while k < 256
    let idx = 2 + 4*(seg*288 + 32 + k)
    let count = count + (bsl[idx] gt vs/2)
    let k = k + 1
  end
  let ones[seg] = count
  let seg = seg + 1
end

* Errors and average current over the same windows
let dq = (ql[4*288] - ql[4*32]) + (ql[4*576] - ql[4*320]) + (ql[4*864] - ql[4*608])
let dsm_err_m40 = abs(ones[0]/256 - (0.5 - 0.04/(2*fs)))
let dsm_err_0   = abs(ones[1]/256 - 0.5)
let dsm_err_p40 = abs(ones[2]/256 - (0.5 + 0.04/(2*fs)))
let dsm_ua = dq/(3*256*1.953125e-6)
echo "ones counted in 256 clocks at -40, 0 and +40 mV:" $&ones
print dsm_err_m40 dsm_err_0 dsm_err_p40 dsm_ua
.endc
.end
