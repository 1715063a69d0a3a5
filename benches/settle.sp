SAHRA settle bench
* =====================================================================
*  settle.sp -- settling error 40 ns and 30 ns into hold
* =====================================================================

.include cells.sp
.include supplies.sp
.include fixture.sp
.include holds.sp

* KLU took a fifth less CPU time than the default solver on this deck at
* tt and gave the same figures at ss_cold. Decks with a noise analysis
* keep the default, which KLU breaks.
* The truncation-error tolerance is tightened from 7 to 0.5, so the step
* follows the first nanoseconds of each hold closely and the step limit
* only paces the quiet tails.
.options klu trtol=0.5

.control
set num_threads=1
save v(xdut.p2) v(clk) v(voutp) v(voutm) v(dhi) v(dlo) v(half)
+ v(xdut.selp) v(xdut.selz) v(xdut.seln)
* A 0.5 ns step limit with the tighter tolerance: ngspice runs of this
* deck at ss_cold read every error at 40 ns within 0.0002 % and every
* settling time within 0.04 ns of a run with a 50 ps limit and the default
* tolerance, as close as the former 0.1 ns limit, in 43 % of its time. A
* 1 ns limit with a tolerance of 1 moved errors by up to 0.0011 % and
* settling times by 0.14 ns.
tran 20p 5005n 0 0.5n
let vout = v(voutp) - v(voutm)
* The hold marker ends at clk fall, so the final window closes before
* the next stage samples and kicks the outputs.
let hold = v(xdut.p2) * v(clk)
wrdata settle.dat hold vout

* ---------------------------------------------------------------------
*  Decision of each judged hold
* ---------------------------------------------------------------------
* Printed, not judged: under mismatch a comparator offset of 10 mV turns a
* hold just past a threshold into the neighbouring code, which the log
* then shows.
compose starts values 350n 900n 1550n 2100n 2750n 3300n 3950n 4500n
compose codes  values 1 (-1) 0 0 1 (-1) 0 0
set names = ( dpos dneg zpos zneg dpos_edge dneg_edge zpos_edge zneg_edge )
let code_errors = 0
let k = 0
while k lt 8
  let tcode = starts[k] + 10e-9
  let dhi_level = 1e9
  let dlo_level = 1e9
  meas tran dhi_level find v(dhi) at=$&tcode
  meas tran dlo_level find v(dlo) at=$&tcode
  if (dhi_level gt 1e6) | (dlo_level gt 1e6)
    echo "settle: measure of the decision failed in hold $&k"
    quit 1
  end
  let code = (dhi_level gt v(half)[0]) + (dlo_level gt v(half)[0]) - 1
  if code ne codes[k]
    let code_errors = code_errors + 1
  end
  let k = k + 1
  set index = "$&k"
  set name = $names[$index]
  echo "code_$name = $&code"
end
echo "code_errors = $&code_errors"

* ---------------------------------------------------------------------
*  DAC select of each judged hold, from p2 rise
* ---------------------------------------------------------------------
* The holds just past a threshold leave the comparators 10 to 15 mV of
* overdrive, so they give the slowest decisions.
let select = max(max(v(xdut.selp), v(xdut.selz)), v(xdut.seln))
let select_worst = 0
let k = 0
while k lt 8
  let tsearch = starts[k] - 5e-9
  let tp2 = -1
  let tselect = -1
  meas tran tp2 when v(xdut.p2)=v(half) rise=1 td=$&tsearch
  meas tran tselect when select=v(half) rise=1 td=$&tsearch
  if (tp2 lt tsearch) | (tselect lt tp2) | (tselect gt tp2 + 5e-9)
    echo "settle: measure of the select timing failed in hold $&k"
    quit 1
  end
  let select_delay = (tselect - tp2) * 1e9
  if select_delay gt select_worst
    let select_worst = select_delay
  end
  let k = k + 1
  set index = "$&k"
  set name = $names[$index]
  echo "select_ns_$name = $&select_delay"
end
echo "select_ns = $&select_worst"
.endc
.end
