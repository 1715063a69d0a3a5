* =====================================================================
*  stage.sp -- SAHRA 1.5-bit residue stage, whole
* =====================================================================

.subckt sahra_stage vinp vinm voutp voutm vrefp vrefn vcm vthp vthn clk ibias
+ dhi dlo code1 code0 rstn vdd vss

* ---------------------------------------------------------------------
*  Clocks and bias
* ---------------------------------------------------------------------
xclk clk p1 p1b p1e p1eb p2 p2b compclk vdd vss sahra_clkgen
xbias ibias vbn vbp vcasn vcasp vcmbias vdd vss sahra_bias

* ---------------------------------------------------------------------
*  Sub-ADC and select decode
* ---------------------------------------------------------------------
* The low comparator gets the thresholds swapped, so dlo is high above -Vref/4.
xchi vinp vinm vthp vthn compclk dhi dhib rdyhi vdd vss sahra_comp
xclo vinp vinm vthn vthp compclk dlo dlob rdylo vdd vss sahra_comp
xlogic p2 dhi dlo rdyhi rdylo selp selpb selz selzb seln selnb
+ code1 code0 rstn vdd vss sahra_logic

* ---------------------------------------------------------------------
*  Core
* ---------------------------------------------------------------------
xcore csbp csbm cfbp cfbm voutp voutm voutp voutm vcm
+ vbn vbp vcasn vcasp vcmbias p1 p1b p1e p1eb p2 p2b vdd vss sahra_core

* ---------------------------------------------------------------------
*  Bottom-plate sampling switches on p1 (four units each, 1.0 to 1.2 kOhm at tt)
* ---------------------------------------------------------------------
xssp1 vinp csbp p1 p1b vdd vss sahra_tg
xssp2 vinp csbp p1 p1b vdd vss sahra_tg
xssp3 vinp csbp p1 p1b vdd vss sahra_tg
xssp4 vinp csbp p1 p1b vdd vss sahra_tg
xsfp1 vinp cfbp p1 p1b vdd vss sahra_tg
xsfp2 vinp cfbp p1 p1b vdd vss sahra_tg
xsfp3 vinp cfbp p1 p1b vdd vss sahra_tg
xsfp4 vinp cfbp p1 p1b vdd vss sahra_tg
xssm1 vinm csbm p1 p1b vdd vss sahra_tg
xssm2 vinm csbm p1 p1b vdd vss sahra_tg
xssm3 vinm csbm p1 p1b vdd vss sahra_tg
xssm4 vinm csbm p1 p1b vdd vss sahra_tg
xsfm1 vinm cfbm p1 p1b vdd vss sahra_tg
xsfm2 vinm cfbm p1 p1b vdd vss sahra_tg
xsfm3 vinm cfbm p1 p1b vdd vss sahra_tg
xsfm4 vinm cfbm p1 p1b vdd vss sahra_tg

* ---------------------------------------------------------------------
*  DAC switches, one body-tied unit each (ron_s)
* ---------------------------------------------------------------------
* The NMOS body goes on the lower terminal and the PMOS body on the higher
* one, so an off switch never forward-biases a junction. The vcm path
* holds at most 0.25 V when off, so both bodies sit on vcm.
xdpp csbp vrefp selp selpb csbp vrefp sahra_tgbp
xdpz csbp vcm   selz selzb vcm  vcm   sahra_tgb
xdpn csbp vrefn seln selnb vrefn csbp sahra_tgbn
xdmp csbm vrefn selp selpb vrefn csbm sahra_tgbn
xdmz csbm vcm   selz selzb vcm  vcm   sahra_tgb
xdmn csbm vrefp seln selnb csbm vrefp sahra_tgbp

* ---------------------------------------------------------------------
*  Estimated wire loads
* ---------------------------------------------------------------------
* clock trunks to the switch rows and comparators
cwp1   p1   vss 30f
cwp1b  p1b  vss 30f
cwp1e  p1e  vss 10f
cwp1eb p1eb vss 10f
cwp2   p2   vss 15f
cwp2b  p2b  vss 15f
cwcomp compclk vss 10f
* select lines and input and reference buses
cwselp selp vss 5f
cwselpb selpb vss 5f
cwselz selz vss 5f
cwselzb selzb vss 5f
cwseln seln vss 5f
cwselnb selnb vss 5f
* code register outputs and its reset
cwcode1 code1 vss 5f
cwcode0 code0 vss 5f
cwrstn  rstn  vss 5f
cwinp  vinp vss 20f
cwinm  vinm vss 20f
.ends sahra_stage
