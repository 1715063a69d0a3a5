* =====================================================================
*  fixture.sp -- source impedances, stage and next-stage load
* =====================================================================
* The including deck drives clk_s, clkn_s (the next stage's inverted
* clock), vinp_s and vinm_s, and includes supplies.sp or its own supplies.
* The fixture drives rstn itself.

* ---------------------------------------------------------------------
*  Input through 200 Ohm, clocks through 50 Ohm
* ---------------------------------------------------------------------
rinp vinp_s vinp 200
rinm vinm_s vinm 200
rclk  clk_s  clk  50
rclkn clkn_s clkn 50

* ---------------------------------------------------------------------
*  Code register reset through 50 Ohm, low for the first 20 ns
* ---------------------------------------------------------------------
vrstn rstn_s 0 pwl(0 0 20n 0 20.5n {vdd})
rrstn rstn_s rstn 50

* ---------------------------------------------------------------------
*  Stage and the next stage's input network
* ---------------------------------------------------------------------
xdut vinp vinm voutp voutm vrefp vrefn vcm vthp vthn clk ibias dhi dlo code1 code0 rstn
+ vdd vss sahra_stage
xnext voutp voutm vcm clkn vdd vss bench_next
cdhi dhi 0 10f
cdlo dlo 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

* ---------------------------------------------------------------------
*  Common mode at the operating point
* ---------------------------------------------------------------------
* The switched-capacitor CMFB has no DC path, so the transient's
* operating point leaves the output common mode near a rail, and the loop
* then needs about eight conversions to recover. A servo through 1 GH
* sets vcmfb for the operating point only. In the transient the inductor
* passes a few fA over a whole run, so the CMFB works on its own. It does
* nothing in the start-up bench, whose supplies start at zero.
bopcm opcm 0 v = v(xdut.vcmbias) + (v(voutp) + v(voutm)) / 2 - v(vcm)
lopcm opcm xdut.xcore.vcmfb 1e9
