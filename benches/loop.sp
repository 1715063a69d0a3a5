SAHRA loop bench
* =====================================================================
*  loop.sp -- differential hold-loop phase margin for each code
* =====================================================================
* Loop gain by double injection at the OTA outputs: a series voltage run
* gives Tv = -vx/vy and a shunt current run gives Ti = -ix/iy, so
* T = (Tv Ti - 1)/(Tv + Ti + 2), with x the OTA side and y the network.
* Every case is the hold of a conversion of its own input, with the code
* that the sub-ADC gives it. Each case first runs a transient hold of that
* conversion, whose summing-node charge and CMFB sense voltage the DC
* paths then carry into the operating point.

.include core_cells.sp
.include supplies.sp
.include hold.sp

* 1 pF of bias line on ibias. Without it the transient of the dpos_edge
* case stopped at its first step at tt (timestep too small at ibias) once
* the rf poly was cut to 0.7 um, while the other eight cases and corners
* ran.
cibias ibias 0 1p

.control
set num_threads=1
save v(vdd) v(voutp) v(voutm) v(oap) v(oam) v(xcore.sump) v(xcore.summ) v(csbp) v(cfbp) v(csbm) v(cfbm)
+ v(xcore.vcmfb) v(vcmbias) v(vcm)
+ i(vprbp) i(vprbm)
op
let vdd_level = v(vdd)
set high = "$&vdd_level"

* full scale, d = 0 inside its region, then just past each threshold
set inputs = ( 0.5 -0.5 0 0.1 -0.1 0.135 -0.135 0.115 -0.115 )
set case = 1
foreach label dpos dneg dzero zpos zneg dpos_edge dneg_edge zpos_edge zneg_edge
  let vin = $inputs[$case]
  let code = (vin gt 0.125) + (vin gt -0.125) - 1
  let inp = 0.9 + vin / 2
  let inm = 0.9 - vin / 2
  let next = $case + 1
  set case = "$&next"
  set vin = "$&vin"
  set code = "$&code"

* ---------------------------------------------------------------------
*  Transient hold of this conversion
* ---------------------------------------------------------------------
* sub-ADC code onto the DAC selects, rising as in hold.sp for the
* transient and held for the operating point
  alter vselp dc = 0
  alter vselpb dc = $high
  alter vselz dc = 0
  alter vselzb dc = $high
  alter vseln dc = 0
  alter vselnb dc = $high
  alter @vselp[pwl] = [ 0 0 ]
  alter @vselpb[pwl] = [ 0 $high ]
  alter @vselz[pwl] = [ 0 0 ]
  alter @vselzb[pwl] = [ 0 $high ]
  alter @vseln[pwl] = [ 0 0 ]
  alter @vselnb[pwl] = [ 0 $high ]
  if $code gt 0
    alter vselp dc = $high
    alter vselpb dc = 0
    alter @vselp[pwl] = [ 0 0 102n 0 102.2n $high ]
    alter @vselpb[pwl] = [ 0 $high 102n $high 102.2n 0 ]
  end
  if $code eq 0
    alter vselz dc = $high
    alter vselzb dc = 0
    alter @vselz[pwl] = [ 0 0 102n 0 102.2n $high ]
    alter @vselzb[pwl] = [ 0 $high 102n $high 102.2n 0 ]
  end
  if $code lt 0
    alter vseln dc = $high
    alter vselnb dc = 0
    alter @vseln[pwl] = [ 0 0 102n 0 102.2n $high ]
    alter @vselnb[pwl] = [ 0 $high 102n $high 102.2n 0 ]
  end
  alter vinp_s dc = $&inp
  alter vinm_s dc = $&inm

* Every transient starts from the same state, with the DC paths empty.
  alter iqsp dc = 0
  alter iqfp dc = 0
  alter iqsm dc = 0
  alter iqfm dc = 0
  alter vsense dc = 0
  tran 50p 155n 0 100p
  let out_cm = (v(voutp) + v(voutm)) / 2
  let out_dm = v(voutp) - v(voutm)
  let sum_cm = (v(xcore.sump) + v(xcore.summ)) / 2
  let charge_p = v(xcore.sump) - (v(csbp) + v(cfbp)) / 2
  let charge_m = v(xcore.summ) - (v(csbm) + v(cfbm)) / 2
  let sense = v(xcore.vcmfb) - out_cm - v(vcmbias) + v(vcm)

* Each measure starts out of its reach and is checked before it is used.
  let out_cm_tran = 1e9
  let out_dm_tran = 1e9
  let sum_cm_tran = 1e9
  let charge_p_tran = 1e9
  let charge_m_tran = 1e9
  let sense_tran = 1e9
  meas tran out_cm_tran find out_cm at=149n
  meas tran out_dm_tran find out_dm at=149n
  meas tran sum_cm_tran find sum_cm at=149n
  meas tran charge_p_tran find charge_p at=149n
  meas tran charge_m_tran find charge_m at=149n
  meas tran sense_tran find sense at=149n
  if (out_cm_tran gt 1e6) | (out_dm_tran gt 1e6) | (sum_cm_tran gt 1e6)
    echo "loop: measure of the transient hold failed in $label"
    quit 1
  end
  if (charge_p_tran gt 1e6) | (charge_m_tran gt 1e6) | (sense_tran gt 1e6)
    echo "loop: measure of the transient charge failed in $label"
    quit 1
  end
  let current_p = charge_p_tran / @rdcsp[resistance]
  let current_m = charge_m_tran / @rdcsm[resistance]
  set out_cm_tran = "$&out_cm_tran"
  set out_dm_tran = "$&out_dm_tran"
  set sum_cm_tran = "$&sum_cm_tran"

* ---------------------------------------------------------------------
*  Operating point against the transient hold
* ---------------------------------------------------------------------
  alter iqsp dc = $&current_p
  alter iqfp dc = $&current_p
  alter iqsm dc = $&current_m
  alter iqfm dc = $&current_m
  alter vsense dc = $&sense_tran
  op

* residue against 2 vin - d Vref, so a wrong code or charge shows
  let residue_mv = 1000 * (v(voutp) - v(voutm))
  let expected_mv = 1000 * (2 * ($vin) - ($code) * 0.5)
  echo "op_residue_mv_$label = $&residue_mv"
  echo "op_expected_mv_$label = $&expected_mv"
  if abs(residue_mv - expected_mv) gt 5
    echo "loop: operating point of $label is off its residue, no margin is valid"
    quit 1
  end
  let out_cm_diff = abs((v(voutp) + v(voutm)) / 2 - $out_cm_tran)
  let out_dm_diff = abs(v(voutp) - v(voutm) - $out_dm_tran)
  let sum_cm_diff = abs((v(xcore.sump) + v(xcore.summ)) / 2 - $sum_cm_tran)
  let op_check = 1000 * max(max(out_cm_diff, sum_cm_diff), out_dm_diff)
  let op_out = 1000 * out_cm_diff
  let op_sum = 1000 * sum_cm_diff
  let op_dm = 1000 * out_dm_diff
  echo "op_check_mv = $&op_check"
  echo "op_output_cm_mv_$label = $&op_out"
  echo "op_summing_cm_mv_$label = $&op_sum"
  echo "op_output_dm_mv_$label = $&op_dm"

* ---------------------------------------------------------------------
*  Loop gain
* ---------------------------------------------------------------------
  alter vprbp acmag = 0.5
  alter vprbm acmag = -0.5
  alter iprbp acmag = 0
  alter iprbm acmag = 0
  ac dec 40 10k 10g
  let tv = -(v(oap) - v(oam)) / (v(voutp) - v(voutm))
  set voltage_run = $curplot

  alter vprbp acmag = 0
  alter vprbm acmag = 0
  alter iprbp acmag = 0.5
  alter iprbm acmag = -0.5
  ac dec 40 10k 10g
  let tv = {$voltage_run}.tv
  let iy = -(i(vprbp) - i(vprbm))
  let ix = iy - 1
  let ti = -ix / iy

* Each measure starts out of its reach and is checked before it is used.
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let magnitude = abs(loopgain)
  let phase = 180 / pi * cph(loopgain)
  let crossover = -1
  let phase_at = -1e6
  let dc_gain = -1
  meas ac crossover when magnitude=1 fall=1
  if crossover lt 0
    echo "loop: measure crossover failed in $label"
    quit 1
  end
  meas ac phase_at find phase at=crossover
  if phase_at lt -1e5
    echo "loop: measure phase_at failed in $label"
    quit 1
  end
  meas ac dc_gain find magnitude at=10k
  if dc_gain lt 0
    echo "loop: measure dc_gain failed in $label"
    quit 1
  end
  let margin = 180 + phase_at
  let gain_curve_db = 20 * log10(magnitude)
  set loop_file = "loop_{$label}.txt"
  print gain_curve_db phase > $loop_file
  let gain_db = 20 * log10(dc_gain)
  let crossover_mhz = crossover / 1e6
  echo "phase_margin_deg = $&margin"
  echo "phase_margin_deg_$label = $&margin"
  echo "crossover_mhz_$label = $&crossover_mhz"
  echo "loop_gain_db_$label = $&gain_db"
end
.endc
.end
