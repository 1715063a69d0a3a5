SAHRA noise bench
* =====================================================================
*  noise.sp -- hold-phase output noise, for the noise estimate
* =====================================================================
* ngspice has no periodic noise analysis, so the stage noise is estimated
* as the .noise of the hold network (d = 0) plus the sampled kT/C, which
* the post-processing adds. Noise is read on the next stage's capacitors,
* which is what that stage samples, so its own switch noise is counted
* too. The sweep runs far past the loop bandwidth. The DC paths carry the
* summing-node charge of a transient hold, so the operating point keeps
* the charge that the top-plate switches release at p1e fall. The sampled
* term needs beta and Cf of the circuit that runs, which the deck reads
* in hold at its own corner and writes for the post-processing.

.include core_cells.sp
.include supplies.sp
.include hold.sp

* differential voltage across the next stage's capacitors
bcap ncap 0 v = v(xnext.bp) - v(xnext.tp) - v(xnext.bm) + v(xnext.tm)

* test current into the summing nodes, AC zero until the read
itestp 0 xcore.sump dc 0 ac 0
itestm 0 xcore.summ dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(voutp) v(voutm) v(xcore.sump) v(xcore.summ) v(csbp) v(cfbp) v(csbm) v(cfbm)
+ v(xcore.vcmfb) v(vcmbias) v(vcm)

* ---------------------------------------------------------------------
*  Transient hold at vin = 0, d = 0
* ---------------------------------------------------------------------
tran 50p 155n 0 100p
let out_cm = (v(voutp) + v(voutm)) / 2
let out_dm = v(voutp) - v(voutm)
let sum_cm = (v(xcore.sump) + v(xcore.summ)) / 2
let charge_p = v(xcore.sump) - (v(csbp) + v(cfbp)) / 2
let charge_m = v(xcore.summ) - (v(csbm) + v(cfbm)) / 2
meas tran out_cm_tran find out_cm at=149n
meas tran out_dm_tran find out_dm at=149n
meas tran sum_cm_tran find sum_cm at=149n
meas tran charge_p_tran find charge_p at=149n
meas tran charge_m_tran find charge_m at=149n
let sense = v(xcore.vcmfb) - out_cm - v(vcmbias) + v(vcm)
meas tran sense_tran find sense at=149n
set out_cm_tran = "$&out_cm_tran"
set out_dm_tran = "$&out_dm_tran"
set sum_cm_tran = "$&sum_cm_tran"
set charge_p = "$&charge_p_tran"
set charge_m = "$&charge_m_tran"

* ---------------------------------------------------------------------
*  Operating point against the transient hold
* ---------------------------------------------------------------------
let current_p = $charge_p / @rdcsp[resistance]
let current_m = $charge_m / @rdcsm[resistance]
alter iqsp dc = $&current_p
alter iqfp dc = $&current_p
alter iqsm dc = $&current_m
alter iqfm dc = $&current_m
alter vsense dc = $&sense_tran
op
let out_cm_diff = abs((v(voutp) + v(voutm)) / 2 - $out_cm_tran)
let out_dm_diff = abs(v(voutp) - v(voutm) - $out_dm_tran)
let sum_cm_diff = abs((v(xcore.sump) + v(xcore.summ)) / 2 - $sum_cm_tran)
let op_check = 1000 * max(max(out_cm_diff, sum_cm_diff), out_dm_diff)
let op_out = 1000 * out_cm_diff
let op_sum = 1000 * sum_cm_diff
let op_dm = 1000 * out_dm_diff
echo "op_check_mv = $&op_check"
echo "op_output_cm_mv = $&op_out"
echo "op_summing_cm_mv = $&op_sum"
echo "op_output_dm_mv = $&op_dm"

* ---------------------------------------------------------------------
*  Summing-node capacitance in hold
* ---------------------------------------------------------------------
* The sampled charge sits on the whole summing-node capacitance, Cf/beta,
* and the hold moves it to the output through Cf, so both are read in
* hold at 1 MHz with 0.5 A into each side, opposite in sign. A current
* into the OTA output node gives beta = v(sum)/v(out). The series source
* stays at zero, so the OTA output and the wiring coupled to it move with
* the output. A current into the summing node then gives Cf from the
* charge balance there, i = jw Cf (v(sum)/beta - v(out)), at any loop
* gain. A read in the sampling state would also count the bottom-plate
* wiring, which the sampled charge does not see.
alter iprbp acmag = 0.5
alter iprbm acmag = -0.5
ac lin 1 1meg 1meg
let drive_sum = v(xcore.sump) - v(xcore.summ)
let drive_out = v(voutp) - v(voutm)
set drive_run = $curplot
alter iprbp acmag = 0
alter iprbm acmag = 0

alter itestp acmag = 0.5
alter itestm acmag = -0.5
ac lin 1 1meg 1meg
let drive_sum = {$drive_run}.drive_sum
let drive_out = {$drive_run}.drive_out
let test_sum = v(xcore.sump) - v(xcore.summ)
let test_out = v(voutp) - v(voutm)
wrdata noise_capacitance.dat drive_sum drive_out test_sum test_out
alter itestp acmag = 0
alter itestm acmag = 0

* ---------------------------------------------------------------------
*  Output noise density in hold
* ---------------------------------------------------------------------
alter vinp_s acmag = 1
save all
noise v(ncap) vinp_s dec 30 1k 100g
* the spectrum is the plot before the integrated noise
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
