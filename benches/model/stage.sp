* =====================================================================
*  stage.sp -- whole-stage holds with rf and with rf shorted
* =====================================================================
* The holds of the settle bench on the whole stage, run as the speedup
* bench runs them: once with rf in place and once with both rf networks
* shorted by bench resistors. The including deck gives the models, the
* listed cells and the switch units, stage and next-stage load.

.include ../supplies.sp
.include ../fixture.sp
.include ../holds.sp

* KLU as in the settle and speedup benches
.options klu

* shorts across rf, open for the first run
rshortp xdut.cfbp xdut.xcore.fbp 1e15
rshortm xdut.cfbm xdut.xcore.fbm 1e15

.control
set num_threads=1
save v(xdut.p2) v(clk) v(voutp) v(voutm)
tran 20p 5005n 0 100p
let vout = v(voutp) - v(voutm)
let hold = v(xdut.p2) * v(clk)
wrdata with_rf.dat hold vout

alter rshortp 1m
alter rshortm 1m
tran 20p 5005n 0 100p
let vout = v(voutp) - v(voutm)
let hold = v(xdut.p2) * v(clk)
wrdata rf_shorted.dat hold vout
echo "stage_done = 1"
.endc
