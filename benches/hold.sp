* =====================================================================
*  hold.sp -- core in its hold network with a loop probe
* =====================================================================
* The core sits among its own stage parts: bias, sampling and DAC
* switches, the next stage's input network. Phases come from bench
* sources, whose DC value is the hold (or, altered, the sampling) state
* and whose PWL runs one sampling phase, a 50 ns hold and a second
* sampling phase. The hold is read 48 ns in, where a hold ends in use,
* because the output common mode of a longer hold drifts at 85 C. The
* loop is probed at the OTA outputs by series voltage and shunt current
* sources, both AC zero until a deck sets them.

* ---------------------------------------------------------------------
*  Phases: sampling to 100 ns, hold to 150 ns, sampling again
* ---------------------------------------------------------------------
vp1   p1   0 dc 0     pwl(0 {vdd} 100.4n {vdd} 100.6n 0 151.2n 0 151.4n {vdd})
vp1b  p1b  0 dc {vdd} pwl(0 0 100.4n 0 100.6n {vdd} 151.2n {vdd} 151.4n 0)
vp1e  p1e  0 dc 0     pwl(0 {vdd} 100n {vdd} 100.2n 0 151.2n 0 151.4n {vdd})
vp1eb p1eb 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd} 151.2n {vdd} 151.4n 0)
vp2   p2   0 dc {vdd} pwl(0 0 100.9n 0 101.1n {vdd} 150.7n {vdd} 150.9n 0)
vp2b  p2b  0 dc 0     pwl(0 {vdd} 100.9n {vdd} 101.1n 0 150.7n 0 150.9n {vdd})
vclkn clkn 0 dc 0     pwl(0 {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd})

* DAC selects, d = 0 unless altered
vselp  selp  0 dc 0     pwl(0 0)
vselpb selpb 0 dc {vdd} pwl(0 {vdd})
vselz  selz  0 dc {vdd} pwl(0 0 102n 0 102.2n {vdd} 150.7n {vdd} 150.9n 0)
vselzb selzb 0 dc 0     pwl(0 {vdd} 102n {vdd} 102.2n 0 150.7n 0 150.9n {vdd})
vseln  seln  0 dc 0     pwl(0 0)
vselnb selnb 0 dc {vdd} pwl(0 {vdd})

* ---------------------------------------------------------------------
*  Input at the common mode through 200 Ohm
* ---------------------------------------------------------------------
vinp_s vinp_s 0 0.9
vinm_s vinm_s 0 0.9
rinp vinp_s vinp 200
rinm vinm_s vinm 200

* ---------------------------------------------------------------------
*  Bias, core and the stage parts around it
* ---------------------------------------------------------------------
xbias ibias vbn vbp vcasn vcasp vcmbias vdd vss sahra_bias
xcore csbp csbm cfbp cfbm voutp voutm oap oam vcm
+ vbn vbp vcasn vcasp vcmbias p1 p1b p1e p1eb p2 p2b vdd vss sahra_core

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

xdpp csbp vrefp selp selpb csbp vrefp sahra_tgbp
xdpz csbp vcm   selz selzb vcm  vcm   sahra_tgb
xdpn csbp vrefn seln selnb vrefn csbp sahra_tgbn
xdmp csbm vrefn selp selpb vrefn csbm sahra_tgbn
xdmz csbm vcm   selz selzb vcm  vcm   sahra_tgb
xdmn csbm vrefp seln selnb csbm vrefp sahra_tgbp

xnext voutp voutm vcm clkn vdd vss bench_next

* ---------------------------------------------------------------------
*  Loop probe at the OTA outputs
* ---------------------------------------------------------------------
vprbp voutp oap dc 0 ac 0
vprbm voutm oam dc 0 ac 0
iprbp 0 oap dc 0 ac 0
iprbm 0 oam dc 0 ac 0

* ---------------------------------------------------------------------
*  DC paths for .op, .ac and .noise
* ---------------------------------------------------------------------
* Leakage of the switches and junctions reaches a fraction of a pA at
* 85 C, enough to move a node held by 1 TOhm by a hundred mV, so the
* DC paths are stronger than that and noiseless. Noiseless 1 GOhm across
* Cs and Cf (equal units) keeps the charge ratios and loads the loop by
* under 2% at 10 kHz.
rdcsp xcore.sump csbp 1e9 noisy=0
rdcfp xcore.sump cfbp 1e9 noisy=0
rdcsm xcore.summ csbm 1e9 noisy=0
rdcfm xcore.summ cfbm 1e9 noisy=0
* Each path carries the voltage that the summing node's charge leaves
* across its capacitor, top plate minus bottom plate, as a source of that
* voltage over 1 GOhm into the summing node. A voltage source in series
* adds branch equations, with which the noise bench's transient failed at
* its first time point at ff_cold and 85 C. At zero the sources give the
* hold of a conversion that sampled the common mode and lost no charge at
* p1e fall, so each deck sets them from its own transient hold.
iqsp  csbp xcore.sump dc 0
iqfp  cfbp xcore.sump dc 0
iqsm  csbm xcore.summ dc 0
iqfm  cfbm xcore.summ dc 0
* The CMFB switches leak about 4 nS when off, so vcmfb takes its DC
* voltage from a noiseless source through 1 GH, open above a few Hz.
* The refresh capacitors settle the sense capacitors near vcm - vcmbias,
* so vcmfb sits near vcmbias + (vocm - vcm). The charge that the CMFB
* switches leave moves the sense voltage by a few mV, which each deck
* takes from its own transient hold into vsense.
vsense sense 0 dc 0
bdccm dccm 0 v = v(vcmbias) + (v(voutp) + v(voutm)) / 2 - v(vcm) + v(sense)
ldccm dccm xcore.vcmfb 1e9
