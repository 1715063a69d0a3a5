SAHRA speedup bench
* =====================================================================
*  speedup.sp -- 0.1% settling with rf shorted over with rf
* =====================================================================
* The holds of the settle bench, run once with rf in place and once with
* both rf networks shorted by bench resistors.

.include cells.sp
.include supplies.sp
.include fixture.sp
.include holds.sp

* KLU took a fifth less CPU time than the default solver on this deck at
* tt and gave the same figures at ss_cold. Decks with a noise analysis
* keep the default, which KLU breaks. The truncation-error tolerance and
* the 0.5 ns step limit are those of the settle bench. Against the former
* 0.1 ns limit they moved every ratio by at most 0.02 at tt and 0.006 at
* ss_cold, and every settling time with rf shorted by at most 0.06 ns.
.options klu trtol=0.5

* shorts across rf, open for the first run
rshortp xdut.cfbp xdut.xcore.fbp 1e15
rshortm xdut.cfbm xdut.xcore.fbm 1e15

.control
set num_threads=1
save v(xdut.p2) v(clk) v(voutp) v(voutm)
tran 20p 5005n 0 0.5n
let vout = v(voutp) - v(voutm)
* The hold marker ends at clk fall, so the final window closes before
* the next stage samples and kicks the outputs.
let hold = v(xdut.p2) * v(clk)
wrdata with_rf.dat hold vout

alter rshortp 1m
alter rshortm 1m
tran 20p 5005n 0 0.5n
let vout = v(voutp) - v(voutm)
let hold = v(xdut.p2) * v(clk)
wrdata rf_shorted.dat hold vout
.endc
.end
