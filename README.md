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
the whole `signoff run` of both configurations that `.ci/run` made in a
clean clone on 25 December 2026 at commit b1f4776 (CI run C, 8 cores;
the sign-off of the rows took 2094 s). Its faults phase was stopped
after 45 minutes, when the planted rf fault's model run hung at ff_cold
(signoff/pending). The core's own configuration was then run alone in
the same clone (`signoff run signoff/sahra_core.toml`, SIGNOFF PASS), and
so were the faults without that entry (`signoff run signoff/sahra.toml
--only faults`). Each fault's own run failed its row as listed below,
but that command's clean baseline, a whole run of the rows, was stopped
unfinished for lack of time, so its faults verdict was not read. Mismatch rows run 8 fixed seeds. Noise is an estimate
from .noise in hold plus the sampled kT/C, because ngspice has no
periodic noise analysis, and it is read on the next stage's capacitors,
so that stage's own sampling switch is counted. The datasheet
(doc/datasheet.rst) gives the same table with the timing, the model and
the logic in more detail.

The table below gives the worst figure of each row at each corner and
its source: "extracted core" for the whole stage as above, "model" for
the hold model with parameters from block simulations at the same
corner, "logic bench" for the Yosys proof and the Icarus testbenches,
and "routed logic" for the stock OpenROAD flow at its own slow and fast
Liberty. It is generated by `make datasheet` from that run.

<!-- generated by python -m sahra.datasheet --markdown from CI run C (commit b1f4776) -->
| Row                    | Limit       | Unit | tt      | ss_hot | ss_cold | ff_cold | Source         | Status           |
|------------------------|-------------|------|---------|--------|---------|---------|----------------|------------------|
| function_tt            | <= 3        | mV   | 0.961   |        |         |         | extracted core | met              |
| function               | <= 3        | mV   | 0.961   | 1.17   | 0.807   | 0.867   | extracted core | met              |
| settling               | <= 0.1      | %    | 0.00166 | 0.0135 | 0.0227  | 0.00322 | extracted core | met              |
| gain_error             | -0.3 to 0.3 | %    | -0.128  | -0.189 | -0.127  | -0.0879 | extracted core | met              |
| phase_margin           | >= 55       | deg  | 78.9    | 82.7   | 73.0    | 74.5    | extracted core | met              |
| speedup                | >= 1.4      |      | 2.06    |        |         |         | extracted core | met              |
| noise                  | <= 450      | uV   | 420     | 399    | 399     | 438     | extracted core | met              |
| residue_range          | <= 0.5      | V    | 0.400   | 0.399  | 0.400   | 0.400   | extracted core | met              |
| residue_range_mismatch | <= 0.5      | V    | 0.412   |        |         |         | extracted core | met              |
| power                  | <= 3        | mW   | 1.09    |        |         |         | extracted core | met              |
| cm_phase_margin        | >= 45       | deg  | 73.3    | 73.9   | 79.7    | 79.3    | extracted core | met              |
| startup                | <= 2        | us   | 1.10    | 1.00   | 1.20    | 1.10    | extracted core | met              |
| model_agreement        | <= 0.3      | mV   | 0.00803 | 0.0353 | 0.00585 | 0.00742 | model          | met              |
| logic_bench            | <= 0        |      | 0       |        |         |         | logic bench    | met              |
| logic_setup_slack      | >= 0        | ns   | 0.117   |        |         |         | routed logic   | met              |
| logic_hold_slack       | >= 0        | ns   | 47.5    |        |         |         | routed logic   | met              |
| logic_route_violations | <= 0        |      | 0       |        |         |         | routed logic   | met              |
| sndr_model             | >= 58       | dB   | 59.6    | 59.5   | 60.1    | 59.9    | model          | met (stretch)    |
| settling_30ns          | <= 0.1      | %    | 0.00382 | 0.0257 | 0.145   | 0.00729 | extracted core | missed (stretch) |
| settling_mismatch      | <= 0.1      | %    |         |        | 0.0301  |         | extracted core | met              |
| gain_error_hot         | -0.3 to 0.3 | %    | -0.120  |        |         | -0.0847 | extracted core | met              |
| speedup_worst          | >= 1.4      |      | 2.15    |        |         |         | extracted core | met (stretch)    |
| function_code          | <= 0        |      | 0       | 0      | 0       | 0       | extracted core | met              |
| code_register          | <= 0        |      | 0       | 0      | 0       | 0       | extracted core | met              |
| select_valid           | <= 1.5      | ns   | 0.185   | 0.250  | 0.280   | 0.148   | extracted core | met              |
| function_cm            | <= 10       | mV   | 2.08    | 3.24   | 2.83    | 2.59    | extracted core | met              |
| function_cm_fast_hot   | <= 10       | mV   |         |        |         | 3.87    | extracted core | met              |
| startup_fast_hot       | <= 2        | us   |         |        |         | 1.10    | extracted core | met              |
| op_check               | <= 10       | mV   | 0.0753  | 1.07   | 0.351   | 0.343   | extracted core | met              |
| op_check_cmloop        | <= 10       | mV   | 0.0656  | 1.07   | 0.347   | 0.340   | extracted core | met              |
| op_check_noise         | <= 10       | mV   | 0.736   | 1.07   | 1.07    | 0.396   | extracted core | met              |
| handover               | >= 0.3      | ns   | 0.847   | 1.08   | 1.10    | 0.682   | extracted core | met              |
| nonoverlap             | 0.3 to 1.5  | ns   | 0.508   | 0.658  | 0.650   | 0.391   | extracted core | met              |
| bottom_after_top       | >= 0.2      | ns   | 0.342   | 0.456  | 0.472   | 0.245   | extracted core | met              |
| compclk_after_p1e      | >= 0        | ns   | 0.198   | 0.252  | 0.261   | 0.146   | extracted core | met              |
| model_track            | <= 10       | %    | 4.64    | 18.7   | 12.0    | 2.45    | model          | missed           |
| model_doublet          | <= 20       | %    | 1.19    | 1.42   | 15.6    | 2.37    | model          | met              |

Every row is met but model_track, which the model misses at ss_hot and
ss_cold, and the stretch row settling_30ns at ss_cold. Both stay on
signoff/pending with their attempts. The drawn core alone covers
20570 um2 and keeps 73.0 deg of hold-loop phase margin with bench
clocks and bias (core_phase_margin of signoff/sahra_core.toml). Of the
planted faults, the swapped CMFB sense references fail function_cm, the
missing via in the capacitor array fails LVS, the swapped selects fail
the logic bench, and rf by the textbook formula fails speedup (0.93) but
not settling, which keeps its margin at 40 ns (0.082% at ss_hot). The
same fault moved model_doublet to 66 to 73% at tt, ss_hot and ss_cold,
but its model run hung at ff_cold, so it is not an entry.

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
| voutp, voutm | out       | 0.9 V +- 0.25 V    | Residue into the next stage |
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

The tests that CI calls (settling and noise extractors, sizing sheet)
run with:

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
whole sign-off of both configurations. `make flow` runs the logic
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
