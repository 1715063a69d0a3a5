* =====================================================================
*  clocks.sp -- phase and DAC select timing of each hold
* =====================================================================
* The clock generator, comparators and select logic of the stage, with
* the gate loads of the switches that they drive, and the next stage's
* clock generator on the inverted clock inside its own input network.
* The judged holds of the settle bench are converted in the same order,
* at a 100 ns period, so each decision comes from the same overdrive.
*
*   clk rise (ns)   vin (V)   name
*   50              -0.5      (set-up)
*   150, 250        +-0.5     dpos, dneg
*   350, 450        +-0.1     zpos, zneg
*   550, 650        +-0.135   dpos_edge, dneg_edge
*   750, 850        +-0.115   zpos_edge, zneg_edge

.include ../supplies.sp

* ---------------------------------------------------------------------
*  Clocks through 50 Ohm, input through 200 Ohm
* ---------------------------------------------------------------------
vclk clk_s 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
vclkn clkn_s 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)
rclk  clk_s  clk  50
rclkn clkn_s clkn 50

vinp_s vinp_s 0 pwl(0 0.65 105n 0.65 105.5n 1.15 205n 1.15 205.5n 0.65 305n 0.65
+ 305.5n 0.95 405n 0.95 405.5n 0.85 505n 0.85 505.5n 0.9675 605n 0.9675 605.5n 0.8325
+ 705n 0.8325 705.5n 0.9575 805n 0.9575 805.5n 0.8425)
vinm_s vinm_s 0 pwl(0 1.15 105n 1.15 105.5n 0.65 205n 0.65 205.5n 1.15 305n 1.15
+ 305.5n 0.85 405n 0.85 405.5n 0.95 505n 0.95 505.5n 0.8325 605n 0.8325 605.5n 0.9675
+ 705n 0.9675 705.5n 0.8425 805n 0.8425 805.5n 0.9575)
rinp vinp_s vinp 200
rinm vinm_s vinm 200
vrstn rstn 0 dc {vdd}

* ---------------------------------------------------------------------
*  Clock generator, sub-ADC and select decode
* ---------------------------------------------------------------------
xclk clk p1 p1b p1e p1eb p2 p2b compclk vdd vss sahra_clkgen
xchi vinp vinm vthp vthn compclk dhi dhib rdyhi vdd vss sahra_comp
xclo vinp vinm vthn vthp compclk dlo dlob rdylo vdd vss sahra_comp
xlogic p2 dhi dlo rdyhi rdylo selp selpb selz selzb seln selnb
+ code1 code0 rstn vdd vss sahra_logic
cdhi dhi 0 10f
cdlo dlo 0 10f
ccode1 code1 0 15f
ccode0 code0 0 15f

* ---------------------------------------------------------------------
*  Gate loads, switch units parked at vcm
* ---------------------------------------------------------------------
* p1: 16 sampling units, the output reset and the CMFB sampling switches
xlp1_1  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_2  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_3  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_4  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_5  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_6  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_7  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_8  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_9  vcm vcm p1 p1b vdd vss sahra_tg
xlp1_10 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_11 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_12 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_13 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_14 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_15 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_16 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_17 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_18 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_19 vcm vcm p1 p1b vdd vss sahra_tg
xlp1_20 vcm vcm p1 p1b vdd vss sahra_tg
cwp1   p1   vss 30f
cwp1b  p1b  vss 30f

* p1e: top-plate switches and summing-node short
xlp1e_1  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_2  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_3  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_4  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_5  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_6  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_7  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_8  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_9  vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_10 vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_11 vcm vcm p1e p1eb vdd vss sahra_tg
xlp1e_12 vcm vcm p1e p1eb vdd vss sahra_tg
cwp1e  p1e  vss 10f
cwp1eb p1eb vss 10f

* p2: feedback switches, rf replicas and the CMFB hold switches
xlp2_1  vcm vcm p2 p2b vcm vcm sahra_tgb
xlp2_2  vcm vcm p2 p2b vcm vcm sahra_tgb
xlp2_3  vcm vcm p2 p2b vcm vcm sahra_tgb
xlp2_4  vcm vcm p2 p2b vcm vcm sahra_tgb
xlp2_5  vcm vcm p2 p2b vcm vcm sahra_tgb
xlp2_6  vcm vcm p2 p2b vcm vcm sahra_tgb
xlp2_7  vcm vcm p2 p2b vcm vcm sahra_tgb
xlp2_8  vcm vcm p2 p2b vcm vcm sahra_tgb
xlp2_9  vcm vcm p2 p2b vdd vss sahra_tg
xlp2_10 vcm vcm p2 p2b vdd vss sahra_tg
cwp2   p2   vss 15f
cwp2b  p2b  vss 15f
cwcomp compclk vss 10f

* DAC selects, one unit a side on each
xlselp1 vcm vcm selp selpb vcm vcm sahra_tgbp
xlselp2 vcm vcm selp selpb vcm vcm sahra_tgbn
xlselz1 vcm vcm selz selzb vcm vcm sahra_tgb
xlselz2 vcm vcm selz selzb vcm vcm sahra_tgb
xlseln1 vcm vcm seln selnb vcm vcm sahra_tgbn
xlseln2 vcm vcm seln selnb vcm vcm sahra_tgbp
cwselp  selp  vss 5f
cwselpb selpb vss 5f
cwselz  selz  vss 5f
cwselzb selzb vss 5f
cwseln  seln  vss 5f
cwselnb selnb vss 5f

* ---------------------------------------------------------------------
*  Next stage's clocks inside its input network
* ---------------------------------------------------------------------
xnext vcm vcm vcm clkn vdd vss bench_next

.control
set num_threads=1

* no transient operating point, so a failed one ends the run at once
optran 1 1 1 0 1u 0
save v(clk) v(p2) v(selp) v(selz) v(seln) v(xnext.p1) v(xnext.p1e) v(half)
tran 20p 900n 0 100p
if $sim_status ne 0
  echo "clocks: transient failed"
  quit 1
end

set holds = ( dpos dneg zpos zneg dpos_edge dneg_edge zpos_edge zneg_edge )
set codes = ( p n z z p n z z )
foreach index 1 2 3 4 5 6 7 8
  set hold = $holds[$index]
  set code = $codes[$index]
  let start = 50n + 100n * $index

* Each measure starts out of its reach and is checked by the model.
  let p2_rise = -1
  let select_rise = -1
  let next_rise = -1
  let next_early_rise = -1
  meas tran p2_rise when v(p2)=v(half) rise=1 td=$&start
  meas tran select_rise when v(sel{$code})=v(half) rise=1 td=$&start
  meas tran next_rise when v(xnext.p1)=v(half) rise=1 td=$&start
  meas tran next_early_rise when v(xnext.p1e)=v(half) rise=1 td=$&start
  echo "timing $hold $&start $&p2_rise $&select_rise $&next_rise $&next_early_rise"
end
echo "clocks_done = 1"
.endc
