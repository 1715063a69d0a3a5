SAHRA startup bench
* =====================================================================
*  startup.sp -- time from the supply ramp to a correct residue
* =====================================================================
* Supply, references and bias current ramp from zero over 1 us; the clock
* starts at the end of the ramp. A conversion is correct when its captured
* residue is within 3 mV of 2 vin - d Vref and the output common mode is
* within 10 mV of vcm. The figure is the time from the ramp end to the
* capture of the first conversion from which every later one is correct.

.include cells.sp
.include fixture.sp

* transient only, so the faster KLU solver serves, with the settle
* bench's tighter truncation-error tolerance
.options klu trtol=0.5

* ---------------------------------------------------------------------
*  Ramped supply, references and bias current
* ---------------------------------------------------------------------
vvdd  vdd 0 pwl(0 0 1u {vdd})
vvss  vss 0 0
vhalf half 0 {vdd/2}
iibias vdd ibias pwl(0 0 1u 10u)
vrefp_s vrefp_s 0 pwl(0 0 1u 1.15)
vrefn_s vrefn_s 0 pwl(0 0 1u 0.65)
vcm_s   vcm_s   0 pwl(0 0 1u 0.9)
vthp_s  vthp_s  0 pwl(0 0 1u 0.9625)
vthn_s  vthn_s  0 pwl(0 0 1u 0.8375)
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
rcm   vcm_s   vcm   50
rthp  vthp_s  vthp  50
rthn  vthn_s  vthn  50

* ---------------------------------------------------------------------
*  Clocks from 1 us, input fixed at vin = +0.3 V (residue +0.1 V)
* ---------------------------------------------------------------------
vclk  clk_s  0 pulse(0 {vdd} 1050n 0.5n 0.5n 49.5n 100n)
vclkn clkn_s 0 pulse(0 {vdd} 1000n 0.5n 0.5n 49.5n 100n)
vinp_s vinp_s 0 pwl(0 0 1u 1.05)
vinm_s vinm_s 0 pwl(0 0 1u 0.75)

.control
set num_threads=1
save v(half) v(vcm) v(voutp) v(voutm) v(xnext.p1e) v(xnext.bp) v(xnext.tp) v(xnext.bm) v(xnext.tm)
* A 0.5 ns step limit with the tighter tolerance: ngspice runs of this
* deck at tt, ss_cold and ff_cold at 85 C and 1.71 V read the same
* start-up time as with the former 0.1 ns limit. The captured residues
* agreed within 0.21 mV and the output common modes within 1.3 mV while
* the stage started, and within 0.03 mV and 0.21 mV from the tenth
* conversion on.
tran 50p 4005n 0 0.5n uic
let vres = v(xnext.bp) - v(xnext.tp) - v(xnext.bm) + v(xnext.tm)
let cm_error = (v(voutp) + v(voutm)) / 2 - v(vcm)
let expected = 2 * 0.3 - 0.5
let first_good = -1
let k = 1
while k le 29
* A failed meas keeps the value of the pass before, so each measure
* starts out of its reach and is checked before it is used.
  let tfall = 1000e-9 + 100e-9 * k - 0.1e-9
  let topen = -1
  meas tran topen when v(xnext.p1e)=v(half) fall=1 td=$&tfall
  if (topen lt tfall) | (topen gt tfall + 5e-9)
    echo "startup: measure topen failed in pass $&k, no next-stage p1e fall within 5 ns"
    quit 1
  end
  let tcap = topen + 0.15e-9
  let captured = 1e9
  meas tran captured find vres at=$&tcap
  if captured gt 1e6
    echo "startup: measure captured failed in pass $&k"
    quit 1
  end
  let tcm = tcap - 1e-9
  let cm = 1e9
  meas tran cm find cm_error at=$&tcm
  if cm gt 1e6
    echo "startup: measure cm failed in pass $&k"
    quit 1
  end
  if (abs(captured - expected) le 3e-3) & (abs(cm) le 10e-3)
    if first_good lt 0
      let first_good = tcap
    end
  else
    let first_good = -1
  end
  let k = k + 1
end
if first_good lt 0
  echo "startup: no correct residue within 2.9 us of the ramp end"
  quit 1
end
let time_us = (first_good - 1e-6) * 1e6
echo "time_us = $&time_us"
.endc
.end
