SAHRA power bench
* =====================================================================
*  power.sp -- supply power over ten conversions
* =====================================================================
* The bench current into ibias is drawn from vdd, so it is counted. The
* input alternates between +0.3 V and -0.3 V, so both outer codes run.

.include cells.sp
.include supplies.sp
.include fixture.sp

* transient only, so the faster KLU solver serves, with the settle
* bench's tighter truncation-error tolerance
.options klu trtol=0.5

vclk  clk_s  0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
vclkn clkn_s 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)
vinp_s vinp_s 0 pulse(1.05 0.75 5n 0.5n 0.5n 99.5n 200n)
vinm_s vinm_s 0 pulse(0.75 1.05 5n 0.5n 0.5n 99.5n 200n)

.control
set num_threads=1
save i(vvdd) v(vdd)
* A 0.5 ns step limit with the tighter tolerance: ngspice runs of this
* deck read the power within 0.4 uW of the former 0.1 ns limit at tt and
* ss_cold.
tran 50p 1200n 0 0.5n
meas tran current avg i(vvdd) from=200n to=1200n
let total = -1000 * current * v(vdd)[0]
echo "total_mw = $&total"
.endc
.end
