* =====================================================================
*  stage.sp -- whole-stage holds with rf and with rf shorted
* =====================================================================
* The holds of the settle bench on the whole stage, run as the speedup
* bench runs them: once with rf in place and once with both rf networks
* shorted by bench resistors. The including deck gives the models, the
* listed cells and the switch units, stage and next-stage load.
*
* The sequence is that of holds.sp with each judged hold cut from 500 to
* 150 ns, long enough that the final values move by well under 1 uV. The
* model reads its own final value at the same point of the hold.
*
*   hold (ns)    vin (V)   d    name
*   250-300      -0.5      -1   (set-up)
*   350-500      +0.5      +1   dpos
*   550-700      -0.5      -1   dneg
*   750-800      -0.1       0   (set-up)
*   850-1000     +0.1       0   zpos
*   1050-1200    -0.1       0   zneg
*   1250-1300    -0.135    -1   (set-up)
*   1350-1500    +0.135    +1   dpos_edge
*   1550-1700    -0.135    -1   dneg_edge
*   1750-1800    -0.115     0   (set-up)
*   1850-2000    +0.115     0   zpos_edge
*   2050-2200    -0.115     0   zneg_edge

.include ../supplies.sp
.include ../fixture.sp

* ---------------------------------------------------------------------
*  Clocks, two warm-up conversions at vin = +0.5 V first
* ---------------------------------------------------------------------
vclk clk_s 0 pwl(0 0 50n 0 50.5n {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd}
+ 200n {vdd} 200.5n 0 250n 0 250.5n {vdd} 300n {vdd} 300.5n 0 350n 0 350.5n {vdd}
+ 500n {vdd} 500.5n 0 550n 0 550.5n {vdd} 700n {vdd} 700.5n 0 750n 0 750.5n {vdd}
+ 800n {vdd} 800.5n 0 850n 0 850.5n {vdd} 1000n {vdd} 1000.5n 0 1050n 0 1050.5n {vdd}
+ 1200n {vdd} 1200.5n 0 1250n 0 1250.5n {vdd} 1300n {vdd} 1300.5n 0 1350n 0
+ 1350.5n {vdd} 1500n {vdd} 1500.5n 0 1550n 0 1550.5n {vdd} 1700n {vdd} 1700.5n 0
+ 1750n 0 1750.5n {vdd} 1800n {vdd} 1800.5n 0 1850n 0 1850.5n {vdd} 2000n {vdd}
+ 2000.5n 0 2050n 0 2050.5n {vdd} 2200n {vdd} 2200.5n 0)
vclkn clkn_s 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0
+ 200n 0 200.5n {vdd} 250n {vdd} 250.5n 0 300n 0 300.5n {vdd} 350n {vdd} 350.5n 0
+ 500n 0 500.5n {vdd} 550n {vdd} 550.5n 0 700n 0 700.5n {vdd} 750n {vdd} 750.5n 0
+ 800n 0 800.5n {vdd} 850n {vdd} 850.5n 0 1000n 0 1000.5n {vdd} 1050n {vdd} 1050.5n 0
+ 1200n 0 1200.5n {vdd} 1250n {vdd} 1250.5n 0 1300n 0 1300.5n {vdd} 1350n {vdd}
+ 1350.5n 0 1500n 0 1500.5n {vdd} 1550n {vdd} 1550.5n 0 1700n 0 1700.5n {vdd}
+ 1750n {vdd} 1750.5n 0 1800n 0 1800.5n {vdd} 1850n {vdd} 1850.5n 0 2000n 0
+ 2000.5n {vdd} 2050n {vdd} 2050.5n 0 2200n 0 2200.5n {vdd})

* ---------------------------------------------------------------------
*  Input, stepped 5 ns into each sampling phase
* ---------------------------------------------------------------------
vinp_s vinp_s 0 pwl(0 1.15 205n 1.15 205.5n 0.65 305n 0.65 305.5n 1.15 505n 1.15
+ 505.5n 0.65 705n 0.65 705.5n 0.85 805n 0.85 805.5n 0.95 1005n 0.95 1005.5n 0.85
+ 1205n 0.85 1205.5n 0.8325 1305n 0.8325 1305.5n 0.9675 1505n 0.9675 1505.5n 0.8325
+ 1705n 0.8325 1705.5n 0.8425 1805n 0.8425 1805.5n 0.9575 2005n 0.9575 2005.5n 0.8425)
vinm_s vinm_s 0 pwl(0 0.65 205n 0.65 205.5n 1.15 305n 1.15 305.5n 0.65 505n 0.65
+ 505.5n 1.15 705n 1.15 705.5n 0.95 805n 0.95 805.5n 0.85 1005n 0.85 1005.5n 0.95
+ 1205n 0.95 1205.5n 0.9675 1305n 0.9675 1305.5n 0.8325 1505n 0.8325 1505.5n 0.9675
+ 1705n 0.9675 1705.5n 0.9575 1805n 0.9575 1805.5n 0.8425 2005n 0.8425 2005.5n 0.9575)

* KLU as in the settle and speedup benches
.options klu

* shorts across rf, open for the first run
rshortp xdut.cfbp xdut.xcore.fbp 1e15
rshortm xdut.cfbm xdut.xcore.fbm 1e15

.control
set num_threads=1

* no transient operating point, so a failed one ends the run at once
optran 1 1 1 0 1u 0
save v(xdut.p2) v(clk) v(voutp) v(voutm)
tran 20p 2205n 0 100p
if $sim_status ne 0
  echo "stage: transient with rf failed"
  quit 1
end
let vout = v(voutp) - v(voutm)
let hold = v(xdut.p2) * v(clk)
wrdata with_rf.dat hold vout

alter rshortp 1m
alter rshortm 1m
tran 20p 2205n 0 100p
if $sim_status ne 0
  echo "stage: transient with rf shorted failed"
  quit 1
end
let vout = v(voutp) - v(voutm)
let hold = v(xdut.p2) * v(clk)
wrdata rf_shorted.dat hold vout
echo "stage_done = 1"
.endc
