.. =====================================================================
..  design_review.rst -- review findings and the runs that carry them
.. =====================================================================

SAHRA Design Review
===================

Every finding below is a fault shown by a concrete failing case, with
its severity, the fix taken and the bench, row or test that carries it.
Unless another run is named, each latest result in sections 1 to 6 comes
from the whole ``signoff run`` of ``.ci/run`` in a clean clone on 25
December 2026 at commit b1f4776 (CI run C), and each in section 7 from
the same run of commit d669737 on 26 December 2026 (CI run D, as in the
README), with sahra_core simulated from its extracted layout and the
other blocks from their schematics.

1. Findings on the plan
-----------------------

The first reading of the plan, before any circuit was drawn, gave the
faults in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Carried by, latest result
   * - R1
     - rf counted both switches twice, leaving a complex pair that
       settles slower than with rf shorted
     - High
     - rf = m ron_s - ron_f + (m + 1)/gm, the replica a copy of the
       feedback switch (two units), res_high_po sized at ss_hot and
       shortened for the drawn core's wiring
     - settling and speedup rows, model_doublet. settling 0.023% worst
       (ss_cold), speedup 2.06 at tt, model_doublet 15.6% worst
       (ss_cold, d = +-1).
   * - R2
     - Switches of 1 to 3 kOhm leave the switch pole far above the loop,
       so the speedup ratio stays near 1.2
     - High
     - ron_s of 5 to 6 kOhm (one sahra_tgb unit, 5.4 to 5.5 kOhm at tt)
       and ron_f of half of it
     - speedup row at tt. 1.97 against 1.4 least.
   * - R3
     - The vcm DAC switch barely conducts at ss_cold, and d = 0 was
       never timed
     - High
     - lvt devices in every mid-rail switch, body-tied DAC switches
       (R12), settle judges every code, loop prints a margin per code
     - settling and phase_margin rows, met at every corner and code.
   * - R4
     - Floating summing and CMFB nodes leave .op undefined in the
       small-signal benches
     - Medium
     - DC paths across Cs and Cf and a CMFB servo, each carrying the
       state of a transient hold of the same conversion (R13)
     - op_check, op_check_cmloop and op_check_noise rows. 1.07 mV worst.
   * - R5
     - The OTA idles open-loop in p1 and starts the hold from a rail
     - Medium
     - Output reset switch across voutp and voutm on p1
     - settling_mismatch row, 8 seeds, now at ss_cold (C3). 0.030%
       worst.
   * - R6
     - Gain points 25 mV from a threshold pick the wrong code under
       comparator offset
     - Medium
     - Points 75 mV or more from a threshold, worst slope printed, run
       ends on an unexpected decision
     - gain_error row, 8 samples at every corner, and gain_error_hot.
       -0.19% worst.
   * - R7
     - Selects strobed by p2 take the previous code, and a select left on
       ties Cs to a reference in p1
     - High
     - Each select is p2 AND both comparators ready AND its code, p2 is
       the last gate input
     - function, function_code and residue_range rows, all met, and
       the logic bench, whose testbench checks that no two selects are
       ever on at once (logic_bench, no failure).
   * - R8
     - p2 fell before the next stage sampled, and a plain 1 pF load hid
       the next stage's switch
     - High
     - p2 falls after the next stage's p1e, every bench loads the outputs
       with the next stage's network on its own clock generator
     - handover row. 0.68 ns worst (ff_cold), 0.3 ns least.
   * - R9
     - Common-mode stability was judged in hold only
     - Medium
     - cmloop judges hold and sampling
     - cm_phase_margin row. 73.3 deg worst.
   * - R10
     - The settling extractor was tested only on monotone edges
     - Medium
     - Last exit from the band, 500 ns holds, tests of an underdamped
       step, a slow doublet and a record that never settles
     - ``make test``. 98 tests pass.
   * - R11
     - One fixed rf tolerance cannot hold as gm moves over corners
     - Low
     - Poly part sized at ss_hot, zero within 20% of the switch pole at
       every corner and code
     - settling row at every corner, model_doublet. 15.6% worst
       (ss_cold, d = +-1), after the poly was cut to 0.7 um (Design
       Notes, note 28).

2. Cases from a second reading
------------------------------

A second reading of the plan against the specification gave three more
cases, listed below with their state.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Case
     - Failing case
     - Fix
     - Carried by, latest result
   * - 1
     - The settle bench let the next stage's capacitors keep the judged
       residue from the warm-up, which helped the step
     - Each judged hold follows a conversion that leaves the opposite
       residue on the load, in settle and speedup
     - settling row, met. The model starts each hold from the opposite
       residue too (model_agreement, 0.035 mV worst).
   * - 2
     - A code register clocked on p2 fall would update after the user
       latches dhi and dlo, pairing residue n with code n - 1
     - dhi and dlo are driven by the comparators' SR latches, valid from
       p2 + 1.5 ns to the next compclk rise, and the register gets its
       own outputs
     - code_register row, no error at any corner (read 1 ns after p2
       fall).
   * - 3
     - dhi and dlo had no stated encoding, and the flag reading takes
       vin = 0 for d = -1
     - Truth table in the README, function bench checks both pins
       against d = dhi + dlo - 1
     - function_code row. 0 at every corner.

3. Findings on the landed stage and the changed plan
----------------------------------------------------

A review of the landed stage and of the changed plan gave the findings
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Carried by, latest result
   * - R12
     - The switch unit conducts 7.2, 20.3 and 6.7 kOhm at 0.65, 0.9 and
       1.15 V at ss_cold, so d = 0 left a 3% doublet (settling 0.605%,
       phase margin 49.7 deg)
     - High
     - sahra_tgb, bodies on a channel terminal, 0.42/0.4 and 1.4/0.4 um,
       for the DAC, feedback and replica switches: 7.05 to 8.06 kOhm at
       ss_cold (Design Notes, note 13)
     - settling and phase_margin rows at every corner and code. 0.023%
       and 73.0 deg worst, both at ss_cold.
   * - R13
     - op_check_noise read 11.0 mV at ff_cold and 85 C, because the DC
       paths missed the charge of p1e fall
     - Medium
     - The DC paths and the CMFB servo take the state of the bench's own
       transient hold, read 48 ns into the hold (note 16)
     - op_check_noise row. 1.07 mV worst.
   * - R14
     - A failed meas inside a loop kept the previous pass's value
     - Medium
     - Every measure in a loop starts out of reach and is checked, the
       bench ends with a message (note 17)
     - function, gain, ramp, startup, loop, cmloop and settle benches.
       A planted bad pass in a copy ended the function bench with exit
       status 1.
   * - R15
     - No code read the gm/ID tables, so a size comment was checked by
       nothing
     - Medium
     - sahra/sizing.py prints each block's sizing sheet, and a test holds
       every netlist width to it (note 18)
     - ``make test``. tests/test_sizing.py passes, 172 devices.
   * - R16
     - The settle bench judged only holds whose DAC and output levels
       coincide; d = +-1 just past a threshold took 38.7 ns and d = 0 at
       +-0.23 V 0.736% at ss_cold
     - High
     - Holds just past each threshold in settle, speedup and loop, each
       from the opposite residue, and speedup_worst printed
     - settling row 0.023% worst (ss_cold), phase_margin row,
       speedup_worst 2.15 at tt (a goal).
   * - R17
     - A body on a channel terminal forward-biases a junction when an off
       switch holds 0.5 V
     - Medium
     - Bodies moved only on the feedback switch, its replica and the vcm
       path, and on the reference paths in the fixed terminal order; the
       reset, short and top-plate switches keep their bodies on the rails
     - gain_error and gain_error_hot (tt and ff_cold at 85 C) rows,
       -0.19% worst. C4 and C5 below give the two cases left.
   * - R18
     - A body-tied unit of the old size conducts 3.6 to 4.6 kOhm at tt,
       under the 5 to 6 kOhm of ron_s
     - Medium
     - Unit lengths of 0.4 um, 5.44 to 5.53 kOhm at tt
     - speedup row, 1.97 at tt.
   * - R19
     - The model's agreement at 40 ns cannot tell a wrong model
     - Medium
     - model_track at 15 and 25 ns into hold, with rf and shorted
     - model_track row. 4.6 at tt and 2.5 at ff_cold, missed at
       ss_hot (18.7) and ss_cold (12.0) against 10, on the
       pending list after three attempts (Design Notes, notes 27 and
       28).

4. Findings on the floor plan of the drawn core
-----------------------------------------------

A reading of the floor plan and of the drawing script, by reading only,
gave the findings below. Each fix was drawn and checked by
``signoff run signoff/sahra_core.toml --only drc,lvs,pex`` (Design Notes,
note 20).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Carried by, latest result
   * - R20
     - The input pair's ABBA row on one diffusion gave the two halves
       0.36/2.94 um against 1.22/2.08 um of diffusion, about 8.6 mV of
       offset by the kit's stress parameters and 18 mV at the residue,
       which no extraction shows
     - High
     - Two mirrored islands with abutting dummies, equal drain areas
     - sahra_core drc and lvs, PASS. The offset itself is not simulated,
       because Magic extracts no stress parameters.
   * - R21
     - The summ tracks ran over the bottom-plate tabs, and sump and summ
       ran 0.4 to 1.4 um apart: 107 and 110 fF of wiring, 24.9 fF
       between them
     - Medium
     - Tabs and tracks in separate gaps, each track beside its own
       side's units, a vss line between them, met4 plates inset in capm
     - sahra_core pex: 63.2 and 61.7 fF, 4.1 fF between them.
   * - R22
     - The cascode rows' end dummies loaded foldp and sinkp only
     - Low
     - End dummies on their own islands on vdd and vss
     - sahra_core lvs, PASS, no dummy on foldp or sinkp.
   * - R23
     - The input pair's upper substrate tap was not wired, 15.2 um from
       a finger
     - Low
     - Tap joined to the vss spine, 8.2 um
     - sahra_core drc, PASS.

5. Findings on the changes of this round
----------------------------------------

A reading of the changes to the circuit, the benches and the layout,
by reading only, gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Carried by, latest result
   * - C1
     - The loop, cmloop and noise benches compared the operating point
       with the transient whose charge and sense voltage it was given, so
       op_check could not fail; the loop bench's eight other cases were
       built by moving the charge of the vin = 0 hold and checked by
       nothing
     - High
     - Each loop case now runs its own transient hold and takes its
       operating point from it; the residue window is 5 mV; cmloop prints
       its sampling operating point against the transient's second
       sampling phase. op_check now shows that the transfer is complete,
       and the residue window shows the code and charge
     - op_check rows 1.07 mV worst. op_check_sampling_mv is printed
       only, 7.6 to 14.3 mV (Design Notes, note 16).
   * - C2
     - function_cm read 11.7 mV at the crossing of fast process with
       85 C and 1.71 V, where start-up never saw a correct common mode
     - High
     - CM replica centred (xrctl 9% wider, note 22), the crossing kept as
       the rows function_cm_fast_hot and startup_fast_hot
     - function_cm 3.2 mV worst, function_cm_fast_hot 3.9 mV,
       startup_fast_hot 1.10 us.
   * - C3
     - The holds just past a threshold sit 10 mV from it, so a comparator
       offset turns some mismatch seeds' edge holds into the neighbouring
       code, and settling_mismatch ran at ss_hot, not at the slowest
       corner
     - Medium
     - The settle bench prints each judged hold's decision and
       code_errors; settling_mismatch runs at ss_cold
     - settling_mismatch row, 0.030% worst over 8 seeds at ss_cold.
   * - C4
     - In p1 the feedback node floats between the off feedback switch
       and replica, so the replica can hold about 0.4 V and forward-bias
       a junction
     - Low
     - None: the node's 16 fF limits the current to a few nA, about
       20 uV of memory on cfbp by the reading's estimate. The unit's
       comment states the case
     - function row, 1.2 mV worst.
   * - C5
     - The DAC switches' bodies on csbp and csbm forward-bias into vrefp
       or vrefn when the input is present before the references
     - Low
     - The README's port table states that the references must be
       present whenever the input is
     - Not simulated; the start-up bench ramps input and references
       together.
   * - C6
     - signoff/pending was stale, and the CMFB fault's header claimed a
       swapped sense polarity where it swaps the references
     - Low
     - Pending list rewritten, patch header corrected, the fault judged
       by function_cm
     - faults check of signoff/sahra.toml, PASS.

6. Findings on the logic, the code register and the flow
--------------------------------------------------------

A reading of the SystemVerilog logic, the kit-cell register, the logic
bench, the flow script and its constraints, by reading only, with the
logic bench run on copies carrying nine altered netlists and the planted
fault, gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Carried by, latest result
   * - L1
     - The routed register gives code1 and code0 1.50 ns after p2 fall at
       the slow Liberty, while the ports table promised 1 ns, which no
       kit flop reaches there with the 5% derate (dfrtn_1 alone takes
       1.00 ns)
     - Medium
     - One valid time, p2 fall + 2.0 ns, in the datasheet, the README and
       the flow's constraints. The stage's own kit-cell register is read
       1 ns after p2 fall by the function bench, which is stricter
     - logic_setup_slack and code_register rows. logic_setup_slack 0.117 ns, code_register no error.
   * - L2
     - The logic rows stayed on the pending list, so a failing logic
       bench or a negative slack would end as an open verdict
     - Medium
     - The rows leave the pending list once a whole run meets them
     - logic_bench, logic_setup_slack, logic_hold_slack and
       logic_route_violations rows. The four rows met and off the pending list: failures 0, setup 0.117 ns, hold 47.5 ns, no violation.
   * - L3
     - Nothing bounded when rstn may rise, and the constraints took it as
       changing with p2 rise, so a release within the flop's 0.41 ns
       recovery time before p2 fall was never checked
     - Low
     - rstn may change only within 2 ns of clk rise (datasheet ports),
       and the constraints give it that window, half a period from the
       capturing fall
     - logic_setup_slack and logic_hold_slack rows (recovery and removal
       checks). hold slack 47.5 ns with the window.

7. Findings on the drawn stage, the model and the noise estimate
----------------------------------------------------------------

A reading of the landed stage with its drawn core, model, logic and flow,
and of the next work orders against it, gave R24 to R30 below. The OTA
change that R24 and R29 led to (Design Notes, note 33) and the reference
DAC units of R27 (note 34) each changed the architecture and were each
read by one reviewer who had no part in them, to break them. Those
readings gave R32 to R36 and D1 on. Results name CI run D unless another
run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Carried by, latest result
   * - R24
     - The noise estimate added kT/C for 0.5 pF at every corner and no
       summing-node capacitance. With beta 0.444 and Cf 449 fF at
       ff_cold the corrected total was 449 uVrms against 450
     - High
     - The noise bench reads beta and Cf in hold at its own corner, and
       the post-processing adds kT / (beta Cf) a side. The OTA's sinks
       and sources were resized for margin (note 33)
     - noise row. 422 uVrms at ff_cold, 400 at tt and 374 at ss_hot and ss_cold (85 C), with the sampled term at each corner's beta and Cf.
   * - R25
     - CI took 2576 s against its 30-minute aim, and nothing recorded it
     - Medium
     - Step control by truncation tolerance in seven benches, a shorter
       model stage deck, the doublet on its own bench, and the wall time
       of each configuration printed by .ci/run (notes 35 and 36)
     - .ci/run. 2278 s in CI run D (2576 s in CI run C), over the aim and on the pending list (ci_time).
   * - R26
     - A model deck whose operating point failed fell back to a
       transient operating point and ran for over an hour at ff_cold
     - High
     - optran off in every model deck, each analysis's status checked,
       a failed point ends the bench with its name
     - tests/test_model.py with a planted bad point, stopped in about
       7 s. fault_rf_textbook_model caught, model_doublet 63 to 79% at the four corners.
   * - R27
     - The zero missed the switch pole by 15.6% on the d = +1 and -1
       holds just past a threshold at ss_cold, which settled in 32 ns
     - Medium
     - Reference DAC units sized to conduct as sahra_tgb does at the
       middle of their code's output range (note 34)
     - settle and doublet benches. settling_30ns 0.031% at ss_cold (0.145% before), every hold within 0.1% by 23.9 ns. model_doublet 9.8% at ss_cold on the full-scale holds, the 5% aim on the pending list (doublet_within_5pct).
   * - R28
     - Five fault entries on one core each, and the model fault alone
       would have run about 53 minutes
     - Medium
     - model_doublet on a bench that runs only the network deck, which
       the fault aims at
     - faults phase of .ci/run, 633 s with five entries.
   * - R29
     - The obvious noise levers cost as much as they win: a larger pair
       current raises the switch terms, and lower gm/ID in the sources
       and sinks costs headroom, with the tail on the sink unit
     - Medium
     - Levers sized by each device's share of the .noise (note 33). The
       whole sink moved onto the CMFB at gm/ID 6.5, apart from the tail,
       and the sources to gm/ID 8. Headroom checked at ss_hot and
       ss_cold with the outputs at 0.65 and 1.15 V
     - noise, gain_error and phase_margin rows. 422 uVrms worst, -0.215% worst (ss_hot, 8 seeds), 73.0 deg worst.
   * - R30
     - The capacitance read first asked for had no workable form: the
       extracted core's units cannot be read by name, and a sampling
       admittance counts 70 fF of bottom-plate wiring
     - Medium
     - beta from a current into the OTA output and Cf from a current
       into the summing node, both in hold, tested on kit MIM units
       with a known 150 fF parasitic to 1%
     - tests/test_noise.py, passed
   * - R31
     - Once the sampling switches move into sahra_core, cfbp connects only
       inside it, so the rf shorts of the speedup bench and the model's
       stage deck (xdut.cfbp to xdut.xcore.fbp) would land on a new node
       and short nothing
     - High
     - None yet. cfbp is a port of sahra_core today, so the shorts hold.
       The self-check of each shorted run (v(cfbp) - v(fbp) under 1 mV
       through the hold) comes with the move of the switches
     - speedup row, 1.85 at tt with rf against rf shorted (the short
       holds today). The self-check is on the pending list
       (rf_short_check).
   * - R32
     - The whole sink's gates, first four 8.45 um fingers at l = 2, put
       0.8 pF on vcmfb. Started with vcmfb at vdd, the stage took 1.90 us
       to a correct residue at ff_cold (extracted) and 2.10 us on the
       schematic core at ff_cold with 85 C and 1.71 V
     - Medium
     - Sink of single-finger units of 4.54 um at l = 1, a quarter of the
       gate area at the same gm/ID
     - A copy of the start-up bench with vcmfb held at vdd until the
       clock starts, run outside CI: 1.20 us at ff_cold, at ff_cold with
       85 C and 1.71 V, and at ss_cold (extracted core)
   * - R33
     - The bias copies are drawn in narrower fingers than the OTA's
       (the replica source in 7.2 um against 34 um) and carry 5.5% more
       per um, which the sizing note laid on the replica's input device
       and tail
     - Low
     - Note and comments corrected, the replica sink 13% wider than
       1/13 of xsnkp to centre the output common mode
     - function_cm row. 7.4 mV worst (ss_cold).
   * - R34
     - The sink and cascode current is 118 to 129 uA over the corners
       against a pair current of 138 to 147 uA, so the cascode current
       is below the pair's, as it was before the change (117 to 128 uA)
     - Low
     - None in this change. More source current or less tail current
       moves noise, headroom and settling together, so the case is on
       the pending list with its figures
     - signoff/pending, cascode_current
   * - R35
     - The sink keeps 42 to 85 mV over Vdsat, and the OTA's DC gain at
       mid output is 65.2 dB at ss_hot, under the plan's 66 dB
     - Low
     - None. A larger sink drop leaves the NMOS cascode 0.04 V from
       saturation at ss_hot with the output at 0.65 V. The gain rows
       carry the case
     - gain_error and gain_error_hot rows. -0.215% and -0.142% worst.
   * - R36
     - Stale text in the layout script (50 um fingers, control devices)
     - Low
     - Corrected
     - Read again.
   * - D1
     - The reference units' design note gave the figures of their first
       cut, not of the units drawn
     - Medium
     - Note 34 gives the landed units' figures with their runs
     - settle bench at ss_cold. Every hold within 0.1% by 23.9 ns,
       0.034% at 30 ns.
   * - D2
     - The README, the datasheet and the switch comments still said that
       every DAC switch is one shared unit and that the zero sits on the
       pole at every code
     - Medium
     - Text corrected, the new units in the README's block table, R27
       given a row
     - Read again.
   * - D3
     - model_track rose at ss_cold with the reference units (13.6 to
       14.8 in a copy of the model bench), and the pending row's figures
       were stale
     - Low
     - Pending row with CI run D's figures and its cause
     - model_track row, 17.3 at ss_cold, on the pending list.
   * - D4
     - The settling_30ns pending row still listed a miss
     - Low
     - Row removed after the whole run
     - settling_30ns row, 0.031% at ss_cold. 0.086% worst over 8 seeds
       at ss_cold in a run outside CI.
   * - D5
     - Note 34 said that the units halve the worst mismatch. The
       averaged mismatch at ss_cold went from -836 to +723 Ohm
     - Low
     - Note 34 gives those figures
     - Read again.
   * - D6
     - The sheet printed the new units' n devices at full drive, and no
       test held the tracking that their comments state
     - Low
     - Set rows read at the switch's bias, and a test holds each
       reference unit to sahra_tgb at the middle of its code's range at
       the four corners
     - tests/test_sizing.py, passed.
   * - D7
     - The tracking holds at the four sign-off corners, not over the
       whole range (8.2% at tt, -40 C and 1.71 V), though the averaged
       mismatch there stays under that of ss_cold
     - Low
     - Comments say "at the four sign-off corners"
     - Read again.
   * - D8
     - The clocks deck's new exit on a failed transient has no planted
       case, as the network deck's has
     - Low
     - None yet, on the pending list
     - signoff/pending, model_clocks_planted_case.
   * - R37
     - The documents named only "1 pF per side", and 1 pF straight on
       each output gives under 55 deg of phase margin at ss_cold
     - Medium
     - README and datasheet name the next stage's input network as the load
     - Text only.
