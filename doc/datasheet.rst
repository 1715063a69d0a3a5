.. =====================================================================
..  datasheet.rst -- SAHRA residue stage datasheet
.. =====================================================================

SAHRA 1.5-bit Residue Stage
===========================

1. Description
--------------

SAHRA is the first stage of a 10-bit, 10 MS/s pipelined ADC on SKY130 at
1.8 V. It samples a differential input of +-0.5 V, resolves it into
d = -1, 0 or +1 with two comparators at +-Vref/4, and holds the residue
2 vin - d Vref (Vref = 0.5 V) for the next stage. It is a fully
differential flip-around stage with four 125 fF MIM units for Cs and four
for Cf on each side, bottom-plate sampling, a folded-cascode OTA and a
switched-capacitor common-mode loop. The residue settles to 0.1% within
40 ns of p2 rise at every corner.

The stage is sped up by pole-zero cancellation. The on-resistance of the
small DAC and feedback switches forms a pole with the capacitor network
near the loop bandwidth. A resistance rf in series with Cf puts a zero on
that pole (Thermal Noise Effects Caused by Settling Time Optimization in
Switched-Capacitor Circuits, section 2.1), so that the OTA's loop pole
stays dominant:

::

    rf = m ron_s - ron_f + (m + 1)/gm        m = Cs/Cf = 1

rf is a replica of the feedback switch, driven by p2, in series with a
res_high_po strip, so that it tracks the switches over process,
temperature and code. The vcm DAC switch, the feedback switches and the
replica are whole numbers of one transmission-gate unit whose bodies sit
on a channel terminal, which keeps its on-resistance within 14% over the
reference levels at every corner. The vrefp and vrefn DAC switches are
units of their own, which conduct at their reference as that unit does at
the middle of their code's output range, so the zero follows the pole at
every code.

The blocks are connected as drawn below.

::

     vinp,vinm --------+-------------------------------+
                       |                               |
               +-------v------+  dhi,dlo   +-----------v--------------------+
    vthp,vthn->| 2x StrongARM |----------->| Cs, Cf flip-around network     |
               | + SR latch   |  logic     | TG switches, DAC to vrefp,     |
               +-------^------+ (selects,  | vcm, vrefn, rf = replica TG +  |
                       |       register)   | res_high_po, output reset      |
    clk --> clock generator (p1, p1e, p2, compclk)                        |
                                           +-----------v-----------+
    ibias --> bias ----------------------->| folded-cascode OTA    |--> voutp, voutm
                                           | + switched-cap CMFB   |
                                           +-----------------------+
    code1, code0 <-- code register (p2 fall, rstn)

The core (OTA, CMFB, rf networks, core switches and capacitor array) is
drawn as one cell, sahra_core, of 18793 um2. Its floor plan and matching
are described in the core layout document.

2. Ports
--------

The top cell sahra_stage has the ports listed below. Every reference
level comes from outside the stage.

============  =========  ==================  ==================================================
Port          Direction  Level               Function
============  =========  ==================  ==================================================
vinp, vinm    in         0.9 V +- 0.25 V     Differential input, full scale +-0.5 V
voutp, voutm  out        0.9 V +- 0.25 V     Residue into the next stage, which samples it
                                             on 1 pF per side through its switches
vrefp, vrefn  in         1.15 V, 0.65 V      DAC reference, Vref = 0.5 V
vcm           in         0.9 V               Common mode of top plates, CMFB and DAC zero
vthp, vthn    in         0.9625 V, 0.8375 V  Comparator thresholds, vthp - vthn = Vref/4
clk           in         0 to vdd, 10 MHz    Master clock, the high half is the hold
ibias         in         10 uA into the pin  Bias current
dhi, dlo      out        CMOS                Comparator decisions from the SR latches
code1, code0  out        CMOS                Registered d + 1 (00, 01, 10) for the back end
rstn          in         CMOS                Clears the code register while low
vdd, vss      supply     1.71 to 1.89 V      Single supply
============  =========  ==================  ==================================================

The bodies of the DAC switches sit on vrefp, vrefn and vcm, so the
references must be present whenever the input is. An input more than
about 0.5 V above vrefp or below vrefn forward-biases a DAC switch's
junction.

The decisions and the registered code follow the table below.

=========================  ===  ===  ==  ============  ============
Input region               dhi  dlo  d   code1 code0   Residue
=========================  ===  ===  ==  ============  ============
vin > +Vref/4              1    1    +1  1 0           2 vin - Vref
-Vref/4 < vin < +Vref/4    0    1    0   0 1           2 vin
vin < -Vref/4              0    0    -1  0 0           2 vin + Vref
=========================  ===  ===  ==  ============  ============

3. Timing
---------

The clock generator derives every phase from clk, and its high half is
the hold. Settling is timed from p2 rise and judged 40 ns later. The next
stage runs the same generator on the inverted clock and samples 0.3 ns
after clk falls. The events of one period are listed below with the edge
each one is timed from, its limit and its worst figure over the four
corners, with the row that judges it. Every figure of this datasheet
comes from CI run D (section 9), unless another run is named.

==============================  ======================  ==============  =============  ==================
Event                           Reference edge          Limit           Worst figure   Row
==============================  ======================  ==============  =============  ==================
p1e falls, sampling instant     clk rise                0.3 ns nominal
p1 falls, bottom plates open    p1e fall                0.2 ns least    0.244 ns       bottom_after_top
compclk rises, decision         p1e fall                0 ns least      0.145 ns       compclk_after_p1e
p2 rises, hold begins           p1 fall                 0.3 to 1.5 ns   0.381 ns       nonoverlap
DAC selects valid               p2 rise                 1.5 ns most     0.273 ns       select_valid
Settling judged                 p2 rise                 40 ns                          settling
p2 and the DAC selects fall     next stage's p1e fall   0.3 ns least    0.676 ns       handover
code1, code0 valid              p2 fall                 2 ns most       within 1 ns    code_register
rstn changes                    clk rise                within 2 ns
==============================  ======================  ==============  =============  ==================

A DAC select is the AND of p2, both comparators' ready and its code, so
no DAC switch is on before the decision or after p2 falls, and no two are
on at once. The selects are timed through half supply on the holds just
past a threshold, whose decisions are the slowest. The code register
captures dhi and dlo on p2 fall, some 48 ns after the decision and 50 ns
before the next compclk rise. The stage's register, from kit cells, is
read 1 ns after p2 fall by the function bench with no error at any
corner. The 2 ns limit also covers the logic as routed by the stock
flow, whose register gives the code 1.50 ns after p2 fall at the slow
Liberty. rstn must change within 2 ns of clk rise, so that its release
stays half a period from the capturing edge.

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification and of the
project's own at the four corners (tt at 27 C and 1.8 V; ss_hot at 85 C
and 1.71 V; ss_cold at -40 C and 1.71 V; ff_cold at -40 C and 1.89 V),
with its worst figure at each. Rows with 8 fixed mismatch seeds give the
worst seed, and rows at one supply or temperature give the corner whose
process they use. Source "extracted core" means the whole stage with
sahra_core simulated from its extracted layout (capacitance only) and the
other blocks from their schematics. Each output is loaded by the next
stage's input network, 1 pF per side sampled through eight sahra_tg units
(about 0.6 kOhm at tt) with its top plates on vcm through four units, and
every row holds for that load. With 1 pF straight on each output, the
hold-loop phase margin at ss_cold is below the specification's 55 deg.
The model's rows come from the model with parameters from block
simulations at the same corner, the logic bench from Icarus and Yosys,
and the slack rows from the routed logic.
The table is generated from CI run D (section 9).

.. include:: characteristics.rst

Every row is met at every corner but model_track, a row of the project's
own, which the model misses at ss_hot and ss_cold (section 6). The noise
row uses the feedback factor and Cf read at its own corner and is at most
422 uVrms. The drawn core alone (its own configuration) has no DRC error
in Magic or KLayout, matches its schematic in netgen, covers 18793 um2 and
keeps 73.0 deg of hold-loop phase margin at its worst corner with bench
clocks and bias.

5. Curves
---------

The curves below are drawn from the records of CI run D by ``make
plots``.

.. figure:: settle_corners.png

   Settling error of the eight judged holds at each corner, from p2
   rise. The dashed line is 0.1% and the dotted line 40 ns.

.. figure:: speedup_tt.png

   Settling of the d = +1 hold at tt with rf and with rf shorted.

.. figure:: loop_gain.png

   Differential hold-loop gain and phase at d = 0 at each corner.

.. figure:: noise_density.png

   Differential output noise density in hold at 85 C, from .noise.

.. figure:: ramp_transfer.png

   Residue against input over a full-scale ramp of 100 conversions.

.. figure:: core_layout.png

   The drawn core, sahra_core.

6. Model
--------

The hold is modelled in Python (sahra/model.py) by the nodal equations
of the half circuit. Its nine nodes are the Cs and Cf bottom plates, the
summing node, the middle of rf, the feedback switch's node, the output,
the next stage's two plates and the OTA's folding node. Their
conductance and capacitance matrices come from AC runs of the extracted
core with the stage's switches and the next stage's load, held at each
hold's own levels, so every on-resistance, rf, Cs, Cf, parasitic and gm
is taken at its own level and corner. The input pair is the only
nonlinear element, set by the OTA's large-signal transfer measured on
the same netlist, so each hold is slew-limited and then settles with
two poles and the rf zero (Thermal Noise Effects Caused by Settling Time
Optimization in Switched-Capacitor Circuits, sections 2.1 and 2.2). Each
hold starts from the opposite residue on the next stage's capacitors,
and the DAC and next-stage switches close at the times of a block
simulation of the clock generator, comparators and logic. The noise adds
the sampled kT/C to the hold noise of the OTA, the switches and rf
(sections 3.1 to 3.4), and the SNDR converts a 1 MHz sine of 0.45 V with
coherent sampling, the static gain and offset of each code, the 40 ns
settling error and that noise, through ideal comparators and an ideal
back end.

The model bench runs those block simulations and the whole stage for the
settle bench's eight holds, each held 150 ns, with rf and with rf
shorted, at each corner. The doublet bench runs the network simulation
alone and gives model_doublet. Every model deck fails a point whose
operating point does not converge, at once and with its name.
The table below gives its figures, all from the model and doublet benches
of CI run D. model_agreement is the largest difference of the settling
error 40 ns into hold, model_track the worst difference 15 and 25 ns into
hold as a share of the allowance (10 is 10% of the transistors' error or
0.3 mV, whichever is larger), and model_doublet the rf zero's distance
from the nearest pole at the worst code.

===========================  ========  ========  ========  ========
Figure                       tt        ss_hot    ss_cold   ff_cold
===========================  ========  ========  ========  ========
model_agreement (mV)         0.0094    0.0235    0.0061    0.0089
model_track (10 most)        4.7       10.2      17.3      3.9
model_doublet, d = +1 (%)    3.5       4.2       9.8       0.8
model_doublet, d = 0 (%)     0.9       1.5       0.8       1.7
model_doublet, d = -1 (%)    3.5       4.1       9.8       0.8
sndr_model (dB)              59.7      59.4      60.1      59.9
gm (mS)                      1.70      1.48      1.92      2.04
Slew current (uA)            128       130       126       125
ron_s to vrefp, vcm (kOhm)   5.6, 5.5  8.1, 8.1  7.9, 8.0  3.6, 3.5
ron_f (kOhm)                 2.76      4.04      3.97      1.77
rf, replica and poly (kOhm)  3.61      5.01      4.91      2.51
Feedback factor              0.451     0.457     0.456     0.444
Poles at d = 0 (MHz)         44, 92    27, 56    28, 47    77, 204
rf zero at d = 0 (MHz)       44.6      27.8      27.9      75.6
Noise, OTA (uVrms)           171       173       132       162
Noise, switches and rf       200       219       175       175
Noise, load switch           63        69        62        56
Noise, sampled               189       192       155       180
Noise, total (uVrms)         330       346       276       304
===========================  ========  ========  ========  ========

The model misses model_track at ss_hot and ss_cold. Its worst items are
the d = +1 and -1 holds just past a threshold, with rf, 15 ns into the
hold, where the model's error is 1.52 mV against the transistors' 2.04
mV at ss_cold and 1.77 against 2.07 mV at ss_hot, against an allowance of
0.3 mV. At ss_cold the full-scale d = +1 and -1 holds carry the zero 9.8%
above the switch pole, because the reference DAC units are sized for the
middle of their code's output range (Design Notes, note 34). The model's
noise is taken at each corner's own temperature, so it is lower than the
noise row, which is judged at 85 C from .noise and includes the next
stage's sampling switch.

7. Logic
--------

The DAC select decode and the code register are written in
SystemVerilog (rtl/sahra_logic.sv) and from kit standard cells
(spice/logic.sp), which the stage uses. The logic bench proves the two
equivalent with Yosys, runs a self-checking testbench in Icarus over
every input combination and the sequences of the timing table, with a
check that no two selects are ever on together, and a reset test that
fails on any unknown output. The stock OpenROAD flow places and routes
the SystemVerilog on sky130hd with the kit's slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty and a 5% derate. Its figures from
CI run D are given below.

=================================  ======================
Figure                             Result
=================================  ======================
Equivalence of the two netlists    proved
Testbench checks, failures         552384, 0
Reset test checks, unknowns        89152, 0
logic_bench (failures)             0
Setup slack, slow and fast (ns)    0.117, 0.302
Hold slack, slow and fast (ns)     47.5, 48.3
Route violations                   0
Die area, standard cells (um2)     3600, 280
=================================  ======================

8. Caveats
----------

Noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in transient, so the output noise is integrated from
a .noise analysis of the hold phase and added to the sampled kT/C. The
sampled term is kT / (beta Cf) a side, with the feedback factor and Cf
read by the noise bench in hold at its own corner, so the summing node's
own capacitance is counted. The hold noise is read on the next stage's
capacitors, so the next stage's own sampling switch is counted.

Power includes the stage's clock drivers and comparators and the next
stage's clock generator, which the benches use as the load.

Every figure of the stage comes from the whole stage with sahra_core
extracted from its layout (capacitance only) and the bias, comparators,
clock generators, logic and stage-level switches from their schematics
with estimated wire loads.

The logic's timing comes from the kit's Liberty at 1.60 V and 100 C
(slow) and 1.95 V and -40 C (fast). No Liberty of the kit sits at the
specification's 1.71 V, and the slow one bounds it by its lower supply.

These items stay open, each on the pending list with its reason:
model_track at ss_hot and ss_cold, the rf zero within 5% of the switch
pole at ss_cold (met at the other corners), and the cascode current,
which stays below the input pair's. The planted fault of rf sized by the
textbook formula is not caught by the settling row, because even with that
rf the stage settles within 0.1% in 40 ns at every corner (0.051% at
ss_cold). The same fault fails the speedup row (0.96 at tt) and
model_doublet (63 to 79%).

9. Runs
-------

CI run D is the whole ``.ci/run`` of commit d669737 in a clean clone on
26 December 2026, with an empty HOME and 8 cores. It ended with rc 0 in
2278 s: 114 tests passed, the stage's configuration signed off OPEN in
2083 s (spec 33 of 34 items in 1450 s, faults 4 of 5 in 633 s, the open
item and the uncaught fault on the pending list) and the core's own
configuration PASS in 93 s. Mismatch rows ran 8 fixed seeds. CI run G, the
same run of commit 5a38d33, which changes comments, documents and tests
only, gave the same figures in every row and the same faults verdict in
1964 s.

CI run C, which earlier figures of the design notes name, was the whole
``.ci/run`` of commit b1f4776 in a clean clone on 25 December 2026 (8
cores; the sign-off of the rows took 2094 s). Its faults phase was stopped
after 45 minutes, when the planted rf fault's model run hung at ff_cold.
The core's own configuration was then run alone in the same clone
(``signoff run signoff/sahra_core.toml``, SIGNOFF PASS), and so were the
faults without that entry (``signoff run signoff/sahra.toml --only
faults``). Each fault's own run failed its row, but that command's clean
baseline, a whole run of the rows, was stopped unfinished, so its faults
verdict was not read.
