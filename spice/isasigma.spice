* ============================================================================
* isasigma.spice : photodiode-to-bitstream channel, top level
* ============================================================================

.subckt isasigma VDD VSS IINP IINN CLK RST D0 D1 D2 D3 D4 D5 BS

* ----------------------------------------------------------------------------
* Bias and common mode
* ----------------------------------------------------------------------------
xbias   VDD VSS ibtia ibota1 ibota2 vcm bias

* ----------------------------------------------------------------------------
* Transimpedance amplifier with offset DAC
* ----------------------------------------------------------------------------
xtia    VDD VSS IINP IINN outp outn vcm ibtia D0 D1 D2 D3 D4 D5 tia

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------
xdsm    VDD VSS outp outn vcm ibota1 ibota2 CLK RST BS dsm

* routing between the blocks
cw_outp outp VSS 40f
cw_outn outn VSS 40f
cw_vcm  vcm  VSS 60f
cw_bias ibtia VSS 20f

.ends isasigma
