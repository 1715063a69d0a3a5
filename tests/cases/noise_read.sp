SAHRA noise read test network
* =====================================================================
*  noise_read.sp -- hold network of known beta and Cf
* =====================================================================
* The test adds the kit's models at tt and the capacitance read of
* benches/noise.sp, so the deck stops before its control section. Cs and
* Cf are unequal numbers of kit MIM units, and the summing node carries
* 150 fF of plain parasitic, so beta is Cf / (Cs + Cf + 150 fF). The
* bottom plates carry 70 fF of wiring each, which the read must not
* count.

.subckt noise_core csbp csbm cfbp cfbm voutp voutm oap oam

* ---------------------------------------------------------------------
*  Cs three units, Cf four units, 150 fF on each summing node
* ---------------------------------------------------------------------
xcsp1 sump csbp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsp2 sump csbp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsp3 sump csbp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp1 sump cfbp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp2 sump cfbp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp3 sump cfbp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfp4 sump cfbp sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsm1 summ csbm sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsm2 summ csbm sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcsm3 summ csbm sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfm1 summ cfbm sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfm2 summ cfbm sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfm3 summ cfbm sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xcfm4 summ cfbm sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
cpp   sump 0 150f
cpm   summ 0 150f

* ---------------------------------------------------------------------
*  Amplifier, 1 mS into 1 MOhm, gain to oap negative from sump
* ---------------------------------------------------------------------
gotap oap 0 sump summ 1m
gotam oam 0 summ sump 1m
routp oap 0 1meg
routm oam 0 1meg

* ---------------------------------------------------------------------
*  Feedback path, rf and feedback switch
* ---------------------------------------------------------------------
rfp   cfbp fbp   1k
rfm   cfbm fbm   1k
rswp  fbp  voutp 2.7k
rswm  fbm  voutm 2.7k

* ---------------------------------------------------------------------
*  DC paths across Cs and Cf, as in the bench
* ---------------------------------------------------------------------
rdcsp sump csbp 1g
rdcfp sump cfbp 1g
rdcsm summ csbm 1g
rdcfm summ cfbm 1g
.ends noise_core

xcore csbp csbm cfbp cfbm voutp voutm oap oam noise_core

* ---------------------------------------------------------------------
*  DAC switch to the common mode, wiring and load
* ---------------------------------------------------------------------
rdacp csbp 0 5k
rdacm csbm 0 5k
cwsp  csbp 0 70f
cwsm  csbm 0 70f
cwfp  cfbp 0 70f
cwfm  cfbm 0 70f
cloadp voutp 0 1p
cloadm voutm 0 1p

* ---------------------------------------------------------------------
*  Loop probe and test current, as in the bench
* ---------------------------------------------------------------------
vprbp  voutp oap dc 0 ac 0
vprbm  voutm oam dc 0 ac 0
iprbp  0 oap dc 0 ac 0
iprbm  0 oam dc 0 ac 0
itestp 0 xcore.sump dc 0 ac 0
itestm 0 xcore.summ dc 0 ac 0
