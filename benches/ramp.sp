SAHRA ramp bench
* =====================================================================
*  ramp.sp -- residue range over a full-scale input ramp
* =====================================================================
* Two warm-up conversions at -0.45 V, then 100 conversions of a -0.45 V
* to +0.45 V ramp. The residue is read from the charge the next stage
* captures at the end of each hold.

.include cells.sp
.include supplies.sp
.include fixture.sp

* transient only, so the faster KLU solver serves
.options klu

vclk  clk_s  0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
vclkn clkn_s 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)

* judged conversions sampled at 250.3 + 100k ns, k = 0 to 99
vinp_s vinp_s 0 pwl(0 0.675 250n 0.675 10150n 1.125 10300n 1.125)
vinm_s vinm_s 0 pwl(0 1.125 250n 1.125 10150n 0.675 10300n 0.675)

.control
set num_threads=1
save v(half) v(xnext.p1e) v(xnext.bp) v(xnext.tp) v(xnext.bm) v(xnext.tm) v(vinp) v(vinm)
* A 1 ns step limit: ngspice runs of this deck at tt and ss_cold read the
* largest residue within 0.03 mV of the former 0.5 ns limit and every
* residue of the listing within 0.13 mV, with a third fewer time points at tt.
* The tighter truncation-error tolerance of the settle bench more than
* doubled this deck's time and is not used.
tran 0.5n 10210n 0 1n
let vres = v(xnext.bp) - v(xnext.tp) - v(xnext.bm) + v(xnext.tm)
let vin = v(vinp) - v(vinm)
let worst = 0
let inputs = vector(100)
let residues = vector(100)
let k = 3
while k le 102
  let point = k - 2

* A failed meas keeps the value of the pass before, so each measure
* starts out of its reach and is checked before it is used.
  let tfall = 100e-9 * k - 0.1e-9
  let topen = -1
  meas tran topen when v(xnext.p1e)=v(half) fall=1 td=$&tfall
  if (topen lt tfall) | (topen gt tfall + 5e-9)
    echo "ramp: measure topen failed in pass $&point, no next-stage p1e fall within 5 ns"
    quit 1
  end
  let tcap = topen + 0.15e-9
  let captured = 1e9
  meas tran captured find vres at=$&tcap
  if captured gt 1e6
    echo "ramp: measure captured failed in pass $&point"
    quit 1
  end
  if abs(captured) gt worst
    let worst = abs(captured)
  end

* input of that conversion, at the stage's own sampling instant
  let tsample = topen - 50e-9
  let sampled = 1e9
  meas tran sampled find vin at=$&tsample
  if sampled gt 1e6
    echo "ramp: measure sampled failed in pass $&point"
    quit 1
  end
  let inputs[point - 1] = sampled
  let residues[point - 1] = captured
  let k = k + 1
end
echo "residue_max_v = $&worst"

* transfer listing, in a plot of its own so no time scale comes with it
set tran_plot = $curplot
setplot new
let inputs = {$tran_plot}.inputs
let residues = {$tran_plot}.residues
print inputs residues > ramp.txt
.endc
.end
