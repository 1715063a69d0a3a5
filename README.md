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
put the zero on the switch pole at every corner. The DAC
switches, the feedback switches and the replica are whole numbers of one
transmission-gate unit whose bodies sit on a channel terminal (sahra_tgb),
so the unit's on-resistance stays within 14% over 0.65 to 1.15 V at every
corner and the zero follows the pole at every code.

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
| sahra_rf     | spice/rf.sp       | Replica of the feedback switch and res_high_po |
| sahra_core   | spice/core.sp     | OTA, CMFB, rf, Cs and Cf units, core switches, drawn by layout/core.py |
| sahra_stage  | spice/stage.sp    | Whole stage |

## 2. Results

The drawn core (sahra_core: OTA, CMFB, rf networks, core switches and the
capacitor array) passes DRC in Magic and KLayout and matches its
schematic in netgen, and every row below simulates its extraction
(capacitance only). The bias, comparators, clock generators, logic and
the stage-level switches are simulated from their schematics. The
figures come from the whole `signoff run` of both configurations that
`.ci/run` made in a clean clone on 25 December 2026 (CI run B, 8 cores),
unless another run is named. Mismatch rows run 8 fixed seeds. Noise is
an estimate from .noise in hold plus the sampled kT/C, because ngspice
has no periodic noise analysis, and it is read on the next stage's
capacitors, so that stage's own sampling switch is counted.

The table below gives the worst figure of each row at each corner.

| Row                          | Limit          | tt      | ss_hot  | ss_cold | ff_cold | State |
|------------------------------|----------------|---------|---------|---------|---------|-------|
| function_tt (mV)             | 3 most         | 0.961   |         |         |         | met |
| function (mV)                | 3 most         | 0.961   | 1.168   | 0.806   | 0.867   | met |
| function_code                | 0 most         | 0       | 0       | 0       | 0       | met |
| function_cm (mV)             | 10 most        | 2.09    | 3.25    | 2.83    | 2.59    | met |
| settling (%)                 | 0.1 most       | 0.0020  | 0.0048  | 0.0285  | 0.0034  | met |
| settling_30ns (%)            | 0.1 most       | 0.0089  | 0.0613  | 0.193   | 0.0075  | stretch, missed at ss_cold |
| settling_mismatch (%)        | 0.1 most       |         |         | 0.037   |         | met, 8 seeds |
| gain_error (%)               | +-0.3          | -0.119  | -0.191  | -0.135  | -0.083  | met, 8 seeds |
| phase_margin (deg)           | 55 least       | 78.3    | 82.3    | 73.3    | 73.7    | met, nine cases |
| cm_phase_margin (deg)        | 45 least       | 73.3    | 73.9    | 79.7    | 79.3    | met, hold and sampling |
| speedup                      | 1.4 least      | 1.97    |         |         |         | met |
| noise at 85 C (uVrms)        | 450 most       | 424     | 402     | 402     | 442     | met |
| residue_range (V)            | 0.5 most       | 0.400   | 0.399   | 0.400   | 0.400   | met |
| residue_range_mismatch (V)   | 0.5 most       | 0.409   |         |         |         | met, 8 seeds |
| power (mW)                   | 3 most         | 1.09    |         |         |         | met |
| startup (us)                 | 2 most         | 1.10    | 1.00    | 1.20    | 1.10    | met |
| op_check (mV)                | 10 most        | 0.07    | 1.07    | 0.35    | 0.34    | met |
| op_check_cmloop (mV)         | 10 most        | 0.07    | 1.07    | 0.35    | 0.34    | met |
| op_check_noise (mV)          | 10 most        | 0.73    | 1.07    | 1.07    | 0.39    | met |
| model_agreement, sndr_model  | 0.3 mV, 58 dB  |         |         |         |         | not built |
| logic rows                   |                |         |         |         |         | not built |

Rows of the project's own that run at one condition give these figures:
gain_error_hot -0.12% at tt and 85 C (+-0.3%), speedup_worst 1.65 on
the holds just past each threshold at tt (1.4 least, a goal),
function_cm_fast_hot 3.86 mV and startup_fast_hot 1.10 us at fast
process, 85 C and 1.71 V. The phase timing rows are met at every
corner, with their least margins at ff_cold: p2 falls 0.681 ns after the
next stage samples (handover, 0.3 ns least), p2 rises 0.387 ns after p1
falls (nonoverlap, 0.3 to 1.5 ns), p1 falls 0.245 ns after p1e
(bottom_after_top, 0.2 ns least) and compclk rises 0.146 ns after p1e
(compclk_after_p1e, 0 least). The drawn core covers 20570 um2. The
extracted core alone, with bench clocks and bias, keeps 73.3 deg of
hold-loop phase margin (core_phase_margin of signoff/sahra_core.toml).

The settling of each code at tt and the effect of rf are plotted in
doc/settle_tt.png and doc/speedup_tt.png, and the drawn core in
doc/core_layout.png. `sahra/plots.py` and `layout/plot.py` draw them
(`make plots`) from the settle and speedup records of a sign-off run
and from the built GDS.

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
bench at the crossings of the corner ranges, and `make plots` draws the
datasheet plots from the last sign-off run.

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
