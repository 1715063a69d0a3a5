SAHRA gain bench
* =====================================================================
*  gain.sp -- static gain error of the three code regions
* =====================================================================
* Two points in each code region, 75 mV or more from a threshold, each
* held 200 ns, five times the slowest 0.1% settling of the settle bench.
* The slope of each region is read from the charge the next stage
* captures, read as in the function bench. A decision other than the
* expected one ends the run with an error, because its slope would mean
* nothing.

.include cells.sp
.include supplies.sp
.include fixture.sp

* transient only, so the faster KLU solver serves, with the settle
* bench's tighter truncation-error tolerance
.options klu trtol=0.5

* ---------------------------------------------------------------------
*  Clocks: two warm-up conversions, then six 200 ns holds
* ---------------------------------------------------------------------
* holds: 250-450 500-700 750-950 1000-1200 1250-1450 1500-1700 ns
vclk clk_s 0 pwl(0 0 50n 0 50.5n {vdd} 100n {vdd} 100.5n 0 150n 0 150.5n {vdd}
+ 200n {vdd} 200.5n 0 250n 0 250.5n {vdd} 450n {vdd} 450.5n 0 500n 0 500.5n {vdd}
+ 700n {vdd} 700.5n 0 750n 0 750.5n {vdd} 950n {vdd} 950.5n 0 1000n 0 1000.5n {vdd}
+ 1200n {vdd} 1200.5n 0 1250n 0 1250.5n {vdd} 1450n {vdd} 1450.5n 0 1500n 0
+ 1500.5n {vdd} 1700n {vdd} 1700.5n 0)
vclkn clkn_s 0 pwl(0 {vdd} 50n {vdd} 50.5n 0 100n 0 100.5n {vdd} 150n {vdd} 150.5n 0
+ 200n 0 200.5n {vdd} 250n {vdd} 250.5n 0 450n 0 450.5n {vdd} 500n {vdd} 500.5n 0 700n 0
+ 700.5n {vdd} 750n {vdd} 750.5n 0 950n 0 950.5n {vdd} 1000n {vdd} 1000.5n 0 1200n 0
+ 1200.5n {vdd} 1250n {vdd} 1250.5n 0 1450n 0 1450.5n {vdd} 1500n {vdd} 1500.5n 0
+ 1700n 0 1700.5n {vdd})

* ---------------------------------------------------------------------
*  Input: 0, then +0.05, -0.05, +0.2, +0.45, -0.2, -0.45
* ---------------------------------------------------------------------
vinp_s vinp_s 0 pwl(0 0.9 205n 0.9 205.5n 0.925 455n 0.925 455.5n 0.875 705n 0.875
+ 705.5n 1 955n 1 955.5n 1.125 1205n 1.125 1205.5n 0.8 1455n 0.8 1455.5n 0.675)
vinm_s vinm_s 0 pwl(0 0.9 205n 0.9 205.5n 0.875 455n 0.875 455.5n 0.925 705n 0.925
+ 705.5n 0.8 955n 0.8 955.5n 0.675 1205n 0.675 1205.5n 1 1455n 1 1455.5n 1.125)

.control
set num_threads=1
save v(dhi) v(dlo) v(half) v(xnext.p1e) v(xnext.bp) v(xnext.tp) v(xnext.bm) v(xnext.tm)
* A 0.5 ns step limit with the tighter tolerance: ngspice runs of this
* deck at ss_cold read the three slopes within 0.0016 % of a run with a
* 25 ps limit, where the former 0.1 ns limit read them within 0.012 %, in
* 60 % of its time.
tran 0.1n 1705n 0 0.5n

* ---------------------------------------------------------------------
*  Captured residue and decision of each point
* ---------------------------------------------------------------------
compose vins   values 0.05 (-0.05) 0.2 0.45 (-0.2) (-0.45)
compose starts values 250n 500n 750n 1000n 1250n 1500n
compose dhis   values 0 0 1 1 0 0
compose dlos   values 1 1 1 1 0 0
let residues = vector(6)
let vres = v(xnext.bp) - v(xnext.tp) - v(xnext.bm) + v(xnext.tm)
let unexpected = 0
let k = 0
while k lt 6
  let point = k + 1

* A failed meas keeps the value of the pass before, so each measure
* starts out of its reach and is checked before it is used.
  let tfall = starts[k] + 200e-9 - 0.1e-9
  let topen = -1
  meas tran topen when v(xnext.p1e)=v(half) fall=1 td=$&tfall
  if (topen lt tfall) | (topen gt tfall + 5e-9)
    echo "gain: measure topen failed in pass $&point, no next-stage p1e fall within 5 ns"
    quit 1
  end
  let tcap = topen + 0.15e-9
  let captured = 1e9
  meas tran captured find vres at=$&tcap
  if captured gt 1e6
    echo "gain: measure captured failed in pass $&point"
    quit 1
  end
  let residues[k] = captured
  let tcode = starts[k] + 10e-9
  let dhi_level = 1e9
  let dlo_level = 1e9
  meas tran dhi_level find v(dhi) at=$&tcode
  meas tran dlo_level find v(dlo) at=$&tcode
  if dhi_level gt 1e6
    echo "gain: measure dhi_level failed in pass $&point"
    quit 1
  end
  if dlo_level gt 1e6
    echo "gain: measure dlo_level failed in pass $&point"
    quit 1
  end
  let dhi_read = dhi_level gt v(half)[0]
  let dlo_read = dlo_level gt v(half)[0]
  if (dhi_read ne dhis[k]) | (dlo_read ne dlos[k])
    let unexpected = unexpected + 1
  end
  let residue_mv = 1000 * captured
  echo "residue_mv_$&point = $&residue_mv"
  let k = k + 1
end
if unexpected gt 0
  echo "gain: $&unexpected unexpected decisions, no slope is valid"
  quit 1
end

* ---------------------------------------------------------------------
*  Slope of each region against the ideal 2
* ---------------------------------------------------------------------
let zero = 100 * ((residues[0] - residues[1]) / (vins[0] - vins[1]) / 2 - 1)
let plus = 100 * ((residues[3] - residues[2]) / (vins[3] - vins[2]) / 2 - 1)
let minus = 100 * ((residues[4] - residues[5]) / (vins[4] - vins[5]) / 2 - 1)
echo "error_pct_zero = $&zero"
echo "error_pct_plus = $&plus"
echo "error_pct_minus = $&minus"
echo "error_pct = $&zero"
echo "error_pct = $&plus"
echo "error_pct = $&minus"
.endc
.end
