# SAHRA residue stage

SAHRA is a 1.5-bit, gain-of-two residue stage (MDAC) for the front of a
10-bit, 10 MS/s pipelined ADC on SKY130 at 1.8 V. It is a fully
differential flip-around stage with 0.5 pF Cs and Cf per side, bottom-plate
sampling and a folded-cascode OTA with switched-capacitor common-mode
feedback. Its residue is 2 vin - d Vref with Vref = 0.5 V, and it must
settle to 0.1% in 40 ns at every corner.

The stage is sped up by pole-zero cancellation. Small switches keep charge
injection and clock drive low, and their on-resistance forms a pole with
the capacitor network near the loop bandwidth. A resistance rf in series
with Cf places a zero on that pole, so the OTA loop pole stays dominant
(Thermal Noise Effects Caused by Settling Time Optimization in
Switched-Capacitor Circuits, section 2.1, a paper in Japanese cited by its
English title; its section 3 gives the added hold noise). With m = Cs/Cf = 1, the DAC switch ron_s and
the feedback switch ron_f, the zero lands on the pole for

    rf = m ron_s - ron_f + (m + 1)/gm

rf is a copy of the feedback switch on p2 (it tracks ron over corners and
codes) in series with res_high_po sized for (m + 1)/gm at ss_hot, then
shortened to 0.97 kOhm at ss_hot for the wiring of the drawn core and to
put the zero on the switch pole at every corner. The vcm DAC
switches, the feedback switches and the replica are whole numbers of one
transmission-gate unit whose bodies sit on a channel terminal (sahra_tgb),
whose on-resistance stays within 14% over 0.65 to 1.15 V at every corner.
The vrefp and vrefn DAC switches are units of their own (sahra_tgbp,
sahra_tgbn), sized so that at their reference they conduct as sahra_tgb
does at the middle of their code's output range, so the zero follows the
pole at every code.

## 1. Block diagram

The signal path and the control path are drawn below.

```
 vinp,vinm ---------+-------------------------------+
                    |                               |
            +-------v------+  dhi,dlo   +-----------v--------------------+
 vthp,vthn->| 2x StrongARM |----------->| Cs, Cf flip-around network     |
            | + SR latch   |  sahra_    | lvt TG switches, DAC to vrefp, |
            +-------^------+  logic     | vcm, vrefn, rf = replica TG +  |
                    |     (p2.ready.d)  | res_high_po, output reset      |
 clk --> sahra_clkgen (p1, p1e, p2, compclk)                             |
                                        +-----------v-----------+
 ibias --> sahra_bias ----------------->| folded-cascode OTA    |--> voutp, voutm
                                        | + switched-cap CMFB   |    (next stage)
                                        +-----------------------+
```

Each block is one hand-written SPICE subcircuit in spice/, sized from gm/ID
tables that `sahra/gmid.py` generates with ngspice from the kit's models
(nfet_01v8, pfet_01v8 and their lvt versions). The tables are read
through a short scipy interpolation (`RegularGridInterpolator`), not pygmid.
`python -m sahra.sizing` prints each block's sizing sheet (width, gm/gds,
fT and Vdsat for the target and corner of each device), and a test holds
the netlists' widths to it.

The blocks are listed in the table below.

| Block        | File              | Content |
|--------------|-------------------|---------|
| sahra_bias   | spice/bias.sp     | Mirror from ibias and cascode biases |
| sahra_ota    | spice/ota.sp      | Folded cascode, nfet_01v8_lvt input pair |
| sahra_cmfb   | spice/cmfb.sp     | Two-phase switched-capacitor CMFB |
| sahra_comp   | spice/comp.sp     | StrongARM with threshold pair, SR latch, ready |
| sahra_clkgen | spice/clkgen.sp   | Non-overlapping p1, p1e, p2 and compclk |
| sahra_logic  | spice/logic.sp    | DAC select decode and code register from kit standard cells, also in rtl/sahra_logic.sv |
| sahra_tg     | spice/switch.sp   | lvt transmission-gate unit, bodies on the rails |
| sahra_tgb    | spice/switch_body.sp | lvt transmission-gate unit, bodies on a channel terminal, 5.4 to 5.5 kOhm at tt |
| sahra_tgbp, sahra_tgbn | spice/switch_body.sp | vrefp and vrefn DAC units, bodies on a channel terminal |
| sahra_rf     | spice/rf.sp       | Replica of the feedback switch and res_high_po |
| sahra_core   | spice/core.sp     | OTA, CMFB, rf, Cs and Cf units, core switches, drawn by layout/core.py |
| sahra_stage  | spice/stage.sp    | Whole stage |

## 2. Results

The drawn core (sahra_core: OTA, CMFB, rf networks, core switches and the
capacitor array) passes DRC in Magic and KLayout and matches its
schematic in netgen, and every row of the stage simulates its extraction
(capacitance only), with the bias, comparators, clock generators, logic
and stage-level switches from their schematics. The figures come from
the whole `.ci/run` of commit d669737 in a clean clone on 26 December 2026
(CI run D, 8 cores, rc 0 in 2278 s, of which 2083 s for the stage's
sign-off and 93 s for the core's). CI run G of commit 5a38d33, which
changes comments, documents and tests only, gave the same figure in every
row in 1964 s. Mismatch rows run 8 fixed seeds. Noise
is an estimate from .noise in hold plus the sampled kT/C, which takes the
feedback factor and Cf read at each corner, because ngspice has no
periodic noise analysis. It is read on the next stage's capacitors, so
that stage's own sampling switch is counted. The datasheet
(doc/datasheet.rst) gives the same table with the timing, the model, the
logic and the runs in more detail.

The table below gives the worst figure of each row at each corner and
its source: "extracted core" for the whole stage as above, "model" for
the hold model with parameters from block simulations at the same
corner, "logic bench" for the Yosys proof and the Icarus testbenches,
and "routed logic" for the stock OpenROAD flow at its own slow and fast
Liberty. It is generated by `make datasheet` from that run. Each output
is loaded by the next stage's input network, 1 pF per side sampled
through eight sahra_tg units (about 0.6 kOhm at tt) with its top plates
on vcm through four units, and every row holds for that load. With 1 pF
straight on each output, the hold-loop phase margin at ss_cold is below
the specification's 55 deg.

<!-- generated by python -m sahra.datasheet --markdown from CI run D (commit d669737) -->
| Row                    | Limit       | Unit | tt      | ss_hot  | ss_cold | ff_cold | Source         | Status        |
|------------------------|-------------|------|---------|---------|---------|---------|----------------|---------------|
| function_tt            | <= 3        | mV   | 1.04    |         |         |         | extracted core | met           |
| function               | <= 3        | mV   | 1.04    | 1.23    | 0.852   | 0.927   | extracted core | met           |
| settling               | <= 0.1      | %    | 0.00200 | 0.00738 | 0.00576 | 0.00164 | extracted core | met           |
| gain_error             | -0.3 to 0.3 | %    | -0.154  | -0.215  | -0.146  | -0.110  | extracted core | met           |
| phase_margin           | >= 55       | deg  | 79.9    | 83.6    | 73.0    | 75.4    | extracted core | met           |
| speedup                | >= 1.4      |      | 1.85    |         |         |         | extracted core | met           |
| noise                  | <= 450      | uV   | 400     | 374     | 374     | 422     | extracted core | met           |
| residue_range          | <= 0.5      | V    | 0.400   | 0.399   | 0.400   | 0.400   | extracted core | met           |
| residue_range_mismatch | <= 0.5      | V    | 0.409   |         |         |         | extracted core | met           |
| power                  | <= 3        | mW   | 1.12    |         |         |         | extracted core | met           |
| cm_phase_margin        | >= 45       | deg  | 74.3    | 77.9    | 84.0    | 78.4    | extracted core | met           |
| startup                | <= 2        | us   | 0.601   | 0.601   | 1.00    | 0.701   | extracted core | met           |
| model_agreement        | <= 0.3      | mV   | 0.00945 | 0.0235  | 0.00611 | 0.00894 | model          | met           |
| logic_bench            | <= 0        |      | 0       |         |         |         | logic bench    | met           |
| logic_setup_slack      | >= 0        | ns   | 0.117   |         |         |         | routed logic   | met           |
| logic_hold_slack       | >= 0        | ns   | 47.5    |         |         |         | routed logic   | met           |
| logic_route_violations | <= 0        |      | 0       |         |         |         | routed logic   | met           |
| sndr_model             | >= 58       | dB   | 59.7    | 59.4    | 60.1    | 59.9    | model          | met (stretch) |
| settling_30ns          | <= 0.1      | %    | 0.00523 | 0.0323  | 0.0309  | 0.00467 | extracted core | met (stretch) |
| settling_mismatch      | <= 0.1      | %    |         |         | 0.0144  |         | extracted core | met           |
| gain_error_hot         | -0.3 to 0.3 | %    | -0.142  |         |         | -0.111  | extracted core | met           |
| speedup_worst          | >= 1.4      |      | 1.91    |         |         |         | extracted core | met (stretch) |
| function_code          | <= 0        |      | 0       | 0       | 0       | 0       | extracted core | met           |
| code_register          | <= 0        |      | 0       | 0       | 0       | 0       | extracted core | met           |
| select_valid           | <= 1.5      | ns   | 0.186   | 0.265   | 0.273   | 0.143   | extracted core | met           |
| function_cm            | <= 10       | mV   | 2.19    | 4.85    | 7.37    | 3.59    | extracted core | met           |
| function_cm_fast_hot   | <= 10       | mV   |         |         |         | 1.48    | extracted core | met           |
| startup_fast_hot       | <= 2        | us   |         |         |         | 0.601   | extracted core | met           |
| op_check               | <= 10       | mV   | 0.0287  | 1.09    | 0.351   | 0.323   | extracted core | met           |
| op_check_cmloop        | <= 10       | mV   | 0.0233  | 1.09    | 0.350   | 0.318   | extracted core | met           |
| op_check_noise         | <= 10       | mV   | 0.766   | 1.09    | 1.09    | 0.438   | extracted core | met           |
| handover               | >= 0.3      | ns   | 0.844   | 1.08    | 1.09    | 0.676   | extracted core | met           |
| nonoverlap             | 0.3 to 1.5  | ns   | 0.499   | 0.652   | 0.639   | 0.381   | extracted core | met           |
| bottom_after_top       | >= 0.2      | ns   | 0.338   | 0.452   | 0.469   | 0.244   | extracted core | met           |
| compclk_after_p1e      | >= 0        | ns   | 0.190   | 0.246   | 0.256   | 0.145   | extracted core | met           |
| model_track            | <= 10       | %    | 4.72    | 10.2    | 17.3    | 3.86    | model          | missed        |
| model_doublet          | <= 20       | %    | 3.54    | 4.18    | 9.82    | 1.66    | model          | met           |

Every row is met but model_track, which the model misses at ss_hot and
ss_cold, and which stays on signoff/pending with its cause. The drawn
core alone covers 18793 um2 and keeps 73.0 deg of hold-loop phase margin
with bench clocks and bias (core_phase_margin of signoff/sahra_core.toml).
Every planted fault is caught but one. The swapped CMFB sense references
fail function_cm (62 to 131 mV), the missing via in the capacitor array
fails LVS, the swapped selects fail the logic bench, and rf by the
textbook formula fails speedup (0.96) and model_doublet (63 to 79%) but
not settling, which keeps its margin at 40 ns (0.051% at ss_cold). That
entry is a listed miss.

The curves of the datasheet (settling at every corner and code, the
effect of rf, loop gain and phase, output noise density, the ramp's
residue transfer and the drawn core) are in doc/*.png. `sahra/plots.py`
and `layout/plot.py` draw them (`make plots`) from the records of a
sign-off run and from the built GDS.

## 3. Ports

The top cell sahra_stage has the ports below. Every reference level comes
from outside the stage. The bodies of the DAC switches sit on vrefp, vrefn
and vcm, so the references must be present whenever the input is. An
input more than about 0.5 V above vrefp or below vrefn forward-biases a
DAC switch's junction.

| Port         | Direction | Level              | Function |
|--------------|-----------|--------------------|----------|
| vinp, vinm   | in        | 0.9 V +- 0.25 V    | Differential input, full scale +-0.5 V |
| voutp, voutm | out       | 0.9 V +- 0.25 V    | Residue into the next stage, which samples it on 1 pF per side through its switches |
| vrefp, vrefn | in        | 1.15 V, 0.65 V     | DAC reference, Vref = 0.5 V |
| vcm          | in        | 0.9 V              | Common mode of top plates, CMFB and DAC zero |
| vthp, vthn   | in        | 0.9625 V, 0.8375 V | Comparator thresholds, vthp - vthn = Vref/4 |
| clk          | in        | 0 to vdd, 10 MHz   | Master clock, high half is the hold |
| ibias        | in        | 10 uA into the pin | Bias current |
| dhi, dlo     | out       | CMOS               | Comparator decisions from the SR latches |
| code1, code0 | out       | CMOS               | Registered d + 1 (00, 01, 10), loaded at p2 fall |
| rstn         | in        | CMOS               | Clears the code register while low, changes within 2 ns of clk rise |
| vdd, vss     | supply    | 1.71 to 1.89 V     | Single supply |

dhi and dlo are the outputs of the two comparators' SR latches, valid from
p2 + 1.5 ns to the next compclk rise. Each is high when vin = vinp - vinm
lies above its threshold, so d = dhi + dlo - 1, as the table below gives.
The code register gives the back end d + 1 on code1 and code0, valid
from 2 ns after p2 fall for one period. The stage's kit-cell register
gives it within 1 ns, where the function bench reads it, and the 2 ns
also covers the logic as routed by the stock flow. rstn may change only
within 2 ns of clk rise.

| Input region              | dhi | dlo | d  | code1 code0 | Residue      |
|---------------------------|-----|-----|----|-------------|--------------|
| vin > +Vref/4             | 1   | 1   | +1 | 1 0         | 2 vin - Vref |
| -Vref/4 < vin < +Vref/4   | 0   | 1   | 0  | 0 1         | 2 vin        |
| vin < -Vref/4             | 0   | 0   | -1 | 0 0         | 2 vin + Vref |

## 4. Use

The main job runs the whole stage at typical through the function bench,
with the core extracted from its layout, and prints each residue against
2 vin - d Vref:

    make run

The tests that CI calls (settling and noise extractors, the noise bench's
capacitance read, the model's decks, sizing sheet, datasheet table and
logic) run with:

    make test

Both need ngspice, Magic, Netgen, KLayout, Yosys, Icarus Verilog, the
OpenROAD flow scripts under $FLOW_HOME and the SKY130 kit under
$PDK_ROOT. The project also needs `signoff`, the sign-off command, which
checks the drawn core (DRC, LVS, extraction) and judges every row of the
specification over the corners on the extracted core:

    make signoff

Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failed item is on signoff/pending, which `make pending` prints.
`bash .ci/run` builds the tables and the layout, runs the tests and the
whole sign-off of both configurations, and prints the wall time of each. `make flow` runs the logic
through the stock OpenROAD flow into build/flow. `make layout` writes
build/gds/sahra_core.gds, `make crossings` runs each block's shortest
bench at the crossings of the corner ranges, `make plots` draws the
datasheet plots from the last sign-off run, and `make datasheet` writes
its table of characteristics.

## 5. Files

The project is laid out as below.

| Path              | Content |
|-------------------|---------|
| spice/            | Block subcircuits, the LVS reference of the drawn core |
| layout/           | gdstk script of the drawn core and its plot |
| rtl/              | SystemVerilog of the select decode and code register |
| flow/             | Stock OpenROAD flow run of the logic on sky130hd |
| benches/          | ngspice decks of signoff/sahra.toml, and the logic and model command benches |
| sahra/            | gm/ID tables, sizing sheet, settling and noise extractors, hold model, datasheet table and plots |
| tests/            | Extractor and sizing tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/          | Sign-off configurations, locked limits, pending list, crossing corners |
| doc/              | Datasheet, design review, design notes, floor plan, plots |
