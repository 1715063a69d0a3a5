SAHRA function bench
* =====================================================================
*  function.sp -- residue of the whole stage for eight inputs
* =====================================================================
* Two warm-up conversions at zero, then eight judged inputs in the three
* code regions, each 75 mV or more from a threshold, alternating in sign.
* The fixture sets the common mode at the operating point, so the
* common-mode loop starts within a few mV.
* The residue is read from the charge the next stage captures.
* It is read 0.15 ns after the next stage's top plates open, before its
* bottom plates open, whose release moves both plates by a few mV.
* The code register is read 1 ns after each judged hold's p2 fall, where
* its code (code1, code0) = d + 1 of that hold is valid for one period.

.include cells.sp
.include supplies.sp
.include fixture.sp

* transient only, so the faster KLU solver serves, with the settle
* bench's tighter truncation-error tolerance
.options klu trtol=0.5

* ---------------------------------------------------------------------
*  Clocks: 10 MHz, hold k from 50 + 100(k-1) ns, judged k = 3 to 10
* ---------------------------------------------------------------------
vclk  clk_s  0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
vclkn clkn_s 0 pulse({vdd} 0 50n 0.5n 0.5n 49.5n 100n)

* ---------------------------------------------------------------------
*  Input: steps 5 ns into each sampling phase
* ---------------------------------------------------------------------
* judged vin = 0.45, -0.45, 0.3, -0.2, 0.05, -0.05, 0.2, -0.3
vinp_s vinp_s 0 pwl(0 0.9 205n 0.9 205.5n 1.125 305n 1.125 305.5n 0.675
+ 405n 0.675 405.5n 1.05 505n 1.05 505.5n 0.8 605n 0.8 605.5n 0.925
+ 705n 0.925 705.5n 0.875 805n 0.875 805.5n 1.0 905n 1.0 905.5n 0.75)
vinm_s vinm_s 0 pwl(0 0.9 205n 0.9 205.5n 0.675 305n 0.675 305.5n 1.125
+ 405n 1.125 405.5n 0.75 505n 0.75 505.5n 1.0 605n 1.0 605.5n 0.875
+ 705n 0.875 705.5n 0.925 805n 0.925 805.5n 0.8 905n 0.8 905.5n 1.05)

.control
set num_threads=1
save v(vinp) v(vinm) v(dhi) v(dlo) v(half) v(xnext.p1e) v(xnext.bp) v(xnext.tp) v(xnext.bm) v(xnext.tm)
+ v(voutp) v(voutm) v(vcm) v(clk) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.compclk)
+ v(code1) v(code0)
* A 0.5 ns step limit with the tighter tolerance: ngspice runs of this
* deck at ff_cold read the residue error within 0.004 mV, the output common
* mode within 0.003 mV and every phase timing within 3 ps of a run with a
* 20 ps limit, where the former 50 ps limit read them within 0.022 mV,
* 0.63 mV and 8 ps, in half its time.
tran 20p 1010n 0 0.5n

* ---------------------------------------------------------------------
*  Captured residue against 2 vin - d Vref
* ---------------------------------------------------------------------
compose vins values 0.45 (-0.45) 0.3 (-0.2) 0.05 (-0.05) 0.2 (-0.3)
let vref = 0.5
let worst = 0
let code_errors = 0
let worst_cm = 0
let code_register_errors = 0
let vres = v(xnext.bp) - v(xnext.tp) - v(xnext.bm) + v(xnext.tm)
let vcm_error = (v(voutp) + v(voutm)) / 2 - v(vcm)
let k = 3
while k le 10
  let point = k - 2

* A failed meas keeps the value of the pass before, so each measure
* starts out of its reach and is checked before it is used.
  let tfall = 100e-9 * k - 0.1e-9
  let topen = -1
  meas tran topen when v(xnext.p1e)=v(half) fall=1 td=$&tfall
  if (topen lt tfall) | (topen gt tfall + 5e-9)
    echo "function: measure topen failed in pass $&point, no next-stage p1e fall within 5 ns"
    quit 1
  end
  let tcap = topen + 0.15e-9
  let captured = 1e9
  meas tran captured find vres at=$&tcap
  if captured gt 1e6
    echo "function: measure captured failed in pass $&point"
    quit 1
  end
* output common mode 1 ns before the capture, clear of the next stage's kick
  let tcm = tcap - 1e-9
  let cm_error = 1e9
  meas tran cm_error find vcm_error at=$&tcm
  if cm_error gt 1e6
    echo "function: measure cm_error failed in pass $&point"
    quit 1
  end
  if 1000 * abs(cm_error) gt worst_cm
    let worst_cm = 1000 * abs(cm_error)
  end
  let vin = vins[k - 3]
  let dhi_expected = vin gt 0.125
  let dlo_expected = vin gt -0.125
  let code = dhi_expected + dlo_expected - 1
  let expected = 2 * vin - code * vref
  let error_mv = 1000 * abs(captured - expected)
  if error_mv gt worst
    let worst = error_mv
  end

* dhi and dlo 10 ns into the hold, against d = dhi + dlo - 1
  let tcode = 100e-9 * k - 40e-9
  let dhi_level = 1e9
  let dlo_level = 1e9
  meas tran dhi_level find v(dhi) at=$&tcode
  meas tran dlo_level find v(dlo) at=$&tcode
  if dhi_level gt 1e6
    echo "function: measure dhi_level failed in pass $&point"
    quit 1
  end
  if dlo_level gt 1e6
    echo "function: measure dlo_level failed in pass $&point"
    quit 1
  end
  let dhi_read = dhi_level gt v(half)[0]
  let dlo_read = dlo_level gt v(half)[0]
  if (dhi_read ne dhi_expected) | (dlo_read ne dlo_expected)
    let code_errors = code_errors + 1
  end
  let residue_mv = 1000 * captured
  let expected_mv = 1000 * expected

* code register 1 ns after this hold's p2 fall, against d + 1 of this hold
  let tp2end = -1
  meas tran tp2end when v(xdut.p2)=v(half) fall=1 td=$&tfall
  if (tp2end lt tfall) | (tp2end gt tfall + 5e-9)
    echo "function: measure tp2end failed in pass $&point, no p2 fall within 5 ns"
    quit 1
  end
  let tregister = tp2end + 1e-9
  let code1_level = 1e9
  let code0_level = 1e9
  meas tran code1_level find v(code1) at=$&tregister
  meas tran code0_level find v(code0) at=$&tregister
  if code1_level gt 1e6
    echo "function: measure code1_level failed in pass $&point"
    quit 1
  end
  if code0_level gt 1e6
    echo "function: measure code0_level failed in pass $&point"
    quit 1
  end
  let code1_read = code1_level gt v(half)[0]
  let code0_read = code0_level gt v(half)[0]
  if (2 * code1_read + code0_read) ne (code + 1)
    let code_register_errors = code_register_errors + 1
  end
  echo "residue_mv_$&point = $&residue_mv"
  echo "expected_mv_$&point = $&expected_mv"
  echo "code_$&point = $&code"
  let k = k + 1
end
echo "residue_error_mv = $&worst"
echo "code_errors = $&code_errors"
echo "code_register_errors = $&code_register_errors"
echo "output_cm_error_mv = $&worst_cm"

* ---------------------------------------------------------------------
*  Phase timing of the last judged conversion, with real loads
* ---------------------------------------------------------------------
meas tran tclkrise when v(clk)=v(half) rise=1 td=949n
meas tran tp1efall when v(xdut.p1e)=v(half) fall=1 td=949n
meas tran tp1fall when v(xdut.p1)=v(half) fall=1 td=949n
meas tran tcomprise when v(xdut.compclk)=v(half) rise=1 td=949n
meas tran tp2rise when v(xdut.p2)=v(half) rise=1 td=949n
meas tran tp2fall when v(xdut.p2)=v(half) fall=1 td=999n
meas tran tnextfall when v(xnext.p1e)=v(half) fall=1 td=999n
let handover_ns = 1e9 * (tp2fall - tnextfall)
let nonoverlap_ns = 1e9 * (tp2rise - tp1fall)
let bottom_after_top_ns = 1e9 * (tp1fall - tp1efall)
let compclk_after_p1e_ns = 1e9 * (tcomprise - tp1efall)
echo "handover_ns = $&handover_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "bottom_after_top_ns = $&bottom_after_top_ns"
echo "compclk_after_p1e_ns = $&compclk_after_p1e_ns"
.endc
.end
