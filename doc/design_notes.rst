.. =====================================================================
..  design_notes.rst -- design failures met, with cause and fix
.. =====================================================================

SAHRA Design Notes
==================

Each failure met while building the first whole stage is listed with its
cause and its fix. Figures name the run that gave them.

1. Loop crossed over on a hidden load
-------------------------------------

The first loop runs gave a hold-loop phase margin of 45 deg at tt, 31 deg
at ss_hot and 7 deg at ss_cold (``signoff sim ... loop``, schematic). The
next stage's 1 pF sat behind a 2.75 kOhm transmission gate, so above
50 MHz the OTA output saw resistive loads and the loop crossed over near
300 MHz among the folding-node and summing-node poles. An output
capacitor of 0.5 pF per side restored the margin but slowed the settle
bench to 42 ns at tt, because the 1 pF then charged through the same
switch with a 7 ns time constant. The next stage's input network was then
modelled as this stage's own input, eight switch units per side for its
1 pF (about 0.7 kOhm at tt) and four on the top plate. The margin became
89 deg at tt and 80 deg at ss_hot with no output capacitor, and settling
at tt fell to 21 ns (loop and settle benches at those corners, schematic).

2. Mid-rail switches at ss_cold
-------------------------------

At ss_cold (1.71 V, -40 C) a switch unit conducts 20.3 kOhm at 0.9 V
against 7.2 kOhm at 0.65 V and 6.7 kOhm at 1.15 V, although every
mid-rail switch is lvt (an ngspice operating point of one sahra_tg unit,
which gives 4.8, 6.1 and 5.7 kOhm at tt). The vcm DAC switch then puts a
summing-node pole near 200 MHz, and the d = 0 hold loop kept 44.6 deg of
phase margin (``signoff sim ... loop --corner ss_cold``). The
summing-node short of note 7 raised it to 49.7 deg, against 55 deg. The
ratio of ss_cold to tt resistance at mid-rail (3.3) is set by the lvt
thresholds, so a vcm switch sized to match the reference switches at one
corner misses them at the other. Note 13 gives the fix.

The same dip slows the d = 0 holds at ss_cold. The feedback switch and
its replica pass the outputs at 0.8 V and 1.0 V, where a unit conducts
better than the vcm switch at 0.9 V, so the Cf branch falls short of
m ron_s + (m + 1)/gm and a doublet with a 13 ns time constant and about
3% of the step remains. The settle bench gives 63 ns to 0.1% and an error
of 0.60% at 40 ns for d = 0 at ss_cold, against 22 ns for d = +1 and -1
(``signoff sim ... settle --corner ss_cold``). Note 13 gives the fix.

3. DC paths for the small-signal benches
----------------------------------------

With 1 TOhm across Cs and Cf the operating point of the loop bench missed
the transient hold by 104 mV at ss_hot (loop bench at ss_hot,
schematic), because a fraction of a pA of
junction and off-switch leakage moves a node held by 1 TOhm that far. The
CMFB switches leak about 4 nS when off, which pinned vcmfb to vcmbias. The
summing nodes now take noiseless 1 GOhm paths, and vcmfb takes
vcmbias + (vocm - vcm) from a noiseless source through 1 GH. op_check_mv
fell to 3.6 mV at ss_hot in the next loop run at ss_hot. It is 6.4 mV at
ss_hot in the whole ``signoff run`` of ``.ci/run`` of 25 December 2026,
after the later changes to the core.

4. Port nets have no hierarchical name
--------------------------------------

DC paths named ``xcore.csbp`` in the bench created new, unconnected nodes,
because a port net of a subcircuit carries its parent's name after
flattening. Only internal nets (``xcore.sump``) are reached by a dotted
name. The paths now name the parent's nets.

5. Comparisons in ngspice control scripts
-----------------------------------------

``let a = b > c`` in a ``.control`` block redirects output to a file named
``c`` and assigns ``b``, so the first function run expected the wrong code
for every input. The benches use ``gt``, ``lt``, ``ge``, ``le`` and
``ne``. ``compose ... values 0.45 -0.45`` reads ``0.45 - 0.45``, so negative
values are written in parentheses.

6. Noise analysis after a restricted save
-----------------------------------------

A ``save`` list made for the transient also applied to ``.noise``, which
then stored nothing. The noise bench calls ``save all`` before ``noise``.

7. Sampling error at ss_cold
----------------------------

The function bench missed at ss_cold with 7.4 mV (``signoff run``, first
whole run), while tt, ss_hot and ff_cold stayed near 1.2 mV. The residue
at the end of each hold was within 0.5 mV of its target, so the error was
not settling. At the start of p1 the bottom plates move to the input and
kick both summing nodes by up to 270 mV differentially. Four top-plate
units of 20 kOhm each discharged that kick with a 7.5 ns time constant,
and 1.7 mV was still across the summing nodes when p1e fell. The next
stage's top plates, built the same way, kept up to 3.9 mV. Four units
between the two summing nodes on p1e, in this stage and in the next
stage's network, triple the differential conductance. The error at
ss_cold fell to 1.5 mV (``signoff sim ... function --corner ss_cold``),
and to 0.41 mV once the warm-up of note 10 was added (whole
``signoff run`` of ``.ci/run``).

8. Residue read at the wrong instant
------------------------------------

The first function runs read the captured residue when the next stage's
p1 fell. By then its bottom plates had started to open, and their
release moved both plates by a few mV (function bench at tt,
schematic). The benches now read 0.15 ns after
the next stage's p1e falls, when its top plates have opened and its
bottom plates have not.

9. Final value read during the hand-over
----------------------------------------

The settle bench reported a hold that never settled at ss_hot and
ss_cold (settle bench at those corners, schematic). The hold was marked
by p2, which falls 1.9 ns after clk at those corners in the same runs, so the window for the final value held the next stage's
sampling edge and its kick of 15 mV. The marker written for the
extractor is now p2 times clk, which ends at clk fall.

10. Common mode after the operating point
-----------------------------------------

The output common mode starts from the transient's operating point near
0.26 V and the switched-capacitor CMFB halves its error each conversion,
so it is within 3 mV of vcm only after about eight conversions
(function bench at tt, schematic). The first judged conversion of the
function bench carried 1.3 mV of error at tt, and the first point of the
gain bench carried 3.7 mV (gain bench at tt), which read
as a slope error of -2.7% in the d = 0 region. The function, gain,
settle, speedup and ramp benches now run eight more warm-up conversions
before the first judged one. The function bench at tt then gave 0.57 mV
(``signoff sim ... function --corner tt``). The start-up bench keeps the
first conversions and judges the time to a correct residue with the
common mode within 10 mV. Note 21 replaces the long warm-up with a
servo that acts on the operating point alone.

11. Decision check of the gain bench
------------------------------------

The gain bench tested each decision inside one ``if`` with
``v(half)[0]`` in parentheses, which ngspice did not parse, so every run
ended with an error and no slope. The levels are now compared in ``let``
lines first, as in the function bench.

12. Summing-node common mode in the noise bench
-----------------------------------------------

At ff_cold and 85 C the operating point of the noise bench puts the
summing nodes 11.0 mV below their level in a transient hold, against
10 mV (whole ``signoff run`` of ``.ci/run`` of 25 December 2026). The outputs agree within 0.7 mV. In the transient the top-plate
switches release their channel charge at p1e fall and lift the summing
nodes above vcm, while the noiseless DC paths hold them at the bottom
plates' level. Note 16 gives the fix.

13. Switch unit that tracks over levels and corners
---------------------------------------------------

The zero of rf lands on the switch pole only while the DAC switch, at its
reference level, and the feedback switch with its replica, at the output
level, share one on-resistance. The holds just past each threshold put
the two at different levels (DAC at 0.65 or 1.15 V, feedback near 0.78 or
1.02 V), so the settle bench now judges them too. Every trial below was
run with ``signoff sim signoff/sahra.toml settle --corner tt,ss_cold
--samples 0`` and the loop bench at the same corners, on the schematic.
The on-resistance figures come from ngspice operating points of one unit
with 10 mV across it, at 0.65, 0.9 and 1.15 V.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Trial
     - Change
     - Settle, worst error at 40 ns
     - Result
   * - 0
     - Landed stage: one sahra_tg unit (NMOS 0.42/0.2, PMOS 2.0/0.45,
       bodies on the rails) in every switch
     - tt 0.0126% (dpos_edge, 25.2 ns); ss_cold 0.736% (zpos_edge,
       66.0 ns); loop at ss_cold 49.7 deg (d = 0)
     - Dropped. The unit conducts 7.2, 20.3 and 6.7 kOhm at ss_cold.
   * - 1
     - New unit sahra_tgb for the DAC, feedback and replica switches:
       NMOS 0.42/0.4 and PMOS 1.4/0.4, both lvt, bodies on a channel
       terminal by the rule of the architecture (vcm path and feedback
       switch both bodies on one node, vrefp and vrefn paths NMOS body
       low and PMOS body high)
     - tt 0.0005% (dneg_edge, 20.6 ns); ss_cold 0.0193% (dneg_edge,
       28.6 ns), 0.085% at 30 ns; loop at ss_cold 51.4 deg (d = 0, with
       the three cases the loop bench then had)
     - Kept for settling. The phase margin stays short (note 14).
   * - 2
     - Trial 1 and sahra_tg PMOS length 0.45 to 0.35 um
     - tt 0.0008% (dneg_edge, 20.6 ns); ss_cold 0.0240% (dneg_edge,
       33.1 ns), 0.186% at 30 ns; ss_hot 0.0095%; ff_cold 0.0025%
     - Kept. Loop 76.3 deg at ss_cold (note 14).

The body-tied unit was chosen from a sweep of 160 sizes with both bodies
on a channel terminal (NMOS length 0.15 to 0.5 um, PMOS width 1.0 to
3.0 um and length 0.35 to 0.8 um). Tied at today's size it conducts 3.6
to 4.6 kOhm at tt, under the 5 kOhm least of the DAC switch, so a longer
unit was needed. The flattest unit inside 5 to 6 kOhm at tt conducts
5.44 to 5.53 kOhm at tt, 7.05 to 8.06 kOhm at ss_cold, 7.45 to 8.33 kOhm
at ss_hot and 3.40 to 3.73 kOhm at ff_cold between 0.65 and 1.15 V, a
spread of 14% at most against 300% before. The switches that must keep
their bodies on the rails (sampling, top plate, summing-node short,
output reset) stay sahra_tg. The speedup bench at tt gives 1.91 on the
full-scale holds and 1.50 on the holds just past the thresholds
(``signoff sim signoff/sahra.toml speedup --corner tt``, trial 2),
against 1.20 before.

14. Phase margin at ss_cold and the next stage's switches
---------------------------------------------------------

With trial 1 of note 13 the loop bench still gave 51.4 deg at ss_cold
for d = 0, with the crossover at 264 MHz against 95 MHz at tt. The
next stage's sampling switches (sahra_tg, bodies on the rails) conduct
about 20 kOhm a unit at mid-rail at ss_cold, so above 40 MHz the OTA
output sees their resistance instead of the 1 pF behind them and the
loop crosses over among the folding-node poles. The loop bench at
ss_cold and tt, d = 0, gave these figures for single changes to trial 1
(the bench then judged the nine cases of note 15):

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Change
     - ss_cold
     - tt
   * - 150 fF at each OTA output
     - 57.0 deg
     - 90.4 deg
   * - OTA PMOS cascodes at 0.35 um length
     - 56.6 deg
     - 96.5 deg
   * - Next stage's sampling switches with bodies tied, a diagnosis only
     - 71.2 deg
     - 92.6 deg
   * - Next stage with 12 and with 16 units a side
     - 61.9 and 68.9 deg
     - 89.0 and 86.5 deg
   * - sahra_tg PMOS length 0.45 to 0.35 um, width 2.0 um
     - 76.3 deg
     - 89.4 deg
   * - sahra_tg PMOS length 0.35 um, width 3.0 um
     - 89.1 deg
     - 84.6 deg

The shorter PMOS was kept. At 0.35 um the lvt PMOS threshold is lower, so
one unit conducts 11.7 kOhm at mid-rail at ss_cold instead of 19.8 kOhm
with 20% less gate area, and the next stage's network, drawn as this
stage's own input, presents its 1 pF below 2 kOhm. The wider PMOS was
dropped because it adds gate charge for no row.

15. Loop bench cases at their own residue
-----------------------------------------

The loop bench judged d = +1 and d = -1 at an operating point that had
sampled the common mode, so the output sat at the opposite full-scale
residue (-0.5 V for d = +1), which no conversion gives. Each DC path
across Cs and Cf now carries the voltage that the summing node's charge
leaves across its capacitor, as a current source of that voltage over the
path's 1 GOhm. The bench takes the charge of its transient hold at
vin = 0 and moves it by the charge that each case samples (less vin/2 on
the p side, plus vin/2 on the m side). With equal units, charge
conservation then gives 2 vin - d Vref with the sub-ADC's code. The bench
runs nine cases (full scale, d = 0 at 0 and +-0.1 V, and the holds just
past each threshold), prints the residue of each operating point, and
stops when one is more than 50 mV from 2 vin - d Vref. A transient hold
of each case agreed with its operating point within 0.81 mV
differentially and 3.8 mV in common mode at tt, ss_cold and ff_cold
(scratch decks made from the loop bench, schematic), so one transient
serves every case.

A voltage source in series with each path was tried first. Its branch
equations made the transient of the noise bench stop at its first time
point at ff_cold and 85 C ("Timestep too small", node ibias), while the
same deck with the resistors alone ran. The current source leaves the
transient's matrix as it was.

The phase margins of the nine cases on the schematic are listed below
(``signoff sim ... loop --schematic`` at each corner, before the
changes of note 16).

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Case
     - tt
     - ss_cold
     - ff_cold
     - ss_hot
   * - dpos, dneg (+-0.5 V)
     - 93.9 deg
     - 95.1 deg
     - 86.0 deg
     - 99.8 deg
   * - dzero (0 V)
     - 94.7 deg
     - 73.8 deg
     - 85.5 deg
     - 101.4 deg
   * - zpos, zneg (+-0.2 V)
     - 94.8 deg
     - 79.0 deg
     - 85.7 deg
     - 101.1 deg
   * - dpos_edge, dneg_edge (-+0.23 V)
     - 94.9 deg
     - 85.4 deg
     - 86.0 deg
     - 101.0 deg
   * - zpos_edge, zneg_edge (+-0.23 V)
     - 94.8 deg
     - 80.4 deg
     - 85.7 deg
     - 100.8 deg

16. Operating point from the transient hold
------------------------------------------

The loop, cmloop and noise benches now take the state of their transient
hold into the operating point: each summing node less the mean of its
two bottom plates into the charge sources of note 15, and the voltage
that the CMFB switches leave on the sense capacitors into the source
that the CMFB servo of the operating point adds (vsense). With only the
summing-node charge taken over, the noise bench read 1.72, 1.79 and
1.36 mV at tt, ss_cold and ff_cold at 85 C on the schematic, where the
former bench read 10.3 mV at ff_cold (``signoff sim ... --schematic`` at
each corner). On the extracted core the output common mode then still
missed the transient hold by 8.3 to 13.8 mV in the loop bench and by
9.6 to 16.9 mV in the noise bench, because the servo set the sense
voltage to vcm - vcmbias exactly, while the CMFB switches move it by a
few mV, and because the former reading point, 290 ns into the hold,
lies where the output common mode drifts at 85 C. The transient is now
read 48 ns into the hold, where a hold ends in use, and the sense voltage
is taken over too. op_check_mv, the largest of the output common mode,
the summing-node common mode and the differential output against the
transient, then read 1.08 mV at most over the four corners in all three
benches on the extracted core (``signoff sim signoff/sahra.toml loop
cmloop noise --corner tt,ss_hot,ss_cold,ff_cold --samples 0``).

That check can only show that the transfer is complete, and the loop
bench's other eight cases took the vin = 0 charge moved by their own
input. Held against a transient hold of their own, four of them missed
in output common mode by 9.2 to 10.7 mV at tt and 12.1 to 13.9 mV at
ff_cold (``signoff sim signoff/sahra.toml loop`` at each corner, before
the change), because the CMFB switches' charge depends on the output level.
Every loop case now runs its own transient hold and takes its operating
point from it, and the case's residue must lie within 5 mV of
2 vin - d Vref. The cmloop bench prints its sampling operating point
against the transient's second sampling phase as op_check_sampling_mv,
7.6 to 14.3 mV in CI run B because the servo keeps the sense voltage of
the hold, and judges the hold.

17. A failed measure in a loop
------------------------------

ngspice 45 leaves the vector of a failed ``meas`` as it was, and creates
none that did not exist. A three-pass ``while`` loop whose second and
third ``td`` lay past the crossing printed the first pass's time three
times. The function, gain, ramp and startup benches measure inside
loops, so a crossing missed in one pass reported the value of the pass
before. Every measure in a loop of those benches and of the loop and
cmloop benches now starts from a value that it cannot reach (-1 s for a
time, 1e9 V for a level) and is checked before it is used. The next
stage's p1e fall must also lie within 5 ns of the time searched from, so
a missed edge cannot pick up the next conversion. A failed check prints
the bench, the measure and the pass, and ends the run with ``quit 1``.

A copy of the project whose function bench searched pass 3 from 1900 ns,
past the end of the 1810 ns run, printed

::

    function: measure topen failed in pass 3, no next-stage p1e fall within 5 ns

and ``signoff sim`` reported ``ngspice: exit code 1`` and exited with 1.
The same plant in the former bench printed ``residue_mv_3 = -399.401``,
the residue of pass 2, against an expected +100 mV, and ran to its end.
signoff voided that run because a failed measure fed later lines, which
the deck alone does not do.

18. Sizes against the gm/ID tables
----------------------------------

The first sizing sheet put sahra_bias xcnt at 0.37 um and xcpt at
1.74 um against 0.52 and 1.5 drawn (``python -m sahra.sizing``). Its
on-resistance of a switch unit also came out 7 to 23% above ngspice
operating points. The tables held only 5 um fingers, and the kit's bins
move the threshold with width, and the switch figures read ID/VDS at
50 mV, far from zero drain voltage. The tables now sweep each drawn
finger and add points at 10 and 20 mV. The sheet then agrees with the
operating points within 1% on the switch units (tt and ss_cold) and
within 0.05 of gm/ID on the OTA and bias. Four size comments stated
figures rounded too far for the width they set (xcasp, xctlp, xrin,
xcpt) and now give the operating point of sahra_bias with sahra_ota at
ss_hot and ss_cold. tests/test_sizing.py holds every width to the sheet
in CI. When the NMOS cascodes were redrawn as three 9.1 um fingers
(note 21), their target became gm/ID 9.7 at 138 uA, which the wider
finger gives at the same width.

19. Floating dummy capacitors
-----------------------------

The first loop run on the extracted core at tt (``signoff sim
signoff/sahra_core.toml loop --corner tt``) found no operating point:
ngspice reported a singular matrix at the dummy MIM units, whose plates
were joined to each other but to nothing else. The dummy ring is now
tied to vss through a met2 ring that passes through each dummy's tab,
and the same run then gave 74.4 deg of phase margin at tt.

20. Floor-plan review of the drawn core
---------------------------------------

A reading of the floor plan and of layout/core.py found four faults,
R20 to R23 of the design review, fixed as below. Each figure comes from
``signoff run signoff/sahra_core.toml --only drc,lvs,pex`` before and
after the fix.

- The input pair was one diffusion, foldm A tail B foldp B tail A foldm.
  Each xinp finger had 0.36 and 2.94 um of diffusion on its two sides and
  each xinm finger 1.22 and 2.08 um, about 8.6 mV of offset by the kit's
  lvt stress parameters, and the folding nodes held 7.99 and 4.00 um2 of
  drain. Magic extracts no stress parameters, so no simulation showed it.
  The row is now two mirrored islands with a dummy abutting each end,
  tied to that end's folding node, so every finger sees 1.22 and 2.08 um
  and each folding node holds the same diffusion.
- Each summ track ran over the bottom-plate tabs of the row above, and
  the sump and summ tracks ran 0.4 to 1.4 um apart. Extraction gave 107
  and 110 fF of wiring on sump and summ, 24.9 fF between them. Tabs and
  tracks now use separate gaps, each track runs beside units of its own
  side, a vss line separates the two, and the met4 plates stop 1.5 um
  inside capm, where Magic counted met4 over met3 as wiring. Extraction
  now gives 63.2 and 61.7 fF, 4.1 fF between them.
- Both PMOS cascode end dummies sat on foldp and both NMOS ones on sinkp.
  They now sit on their own islands on vdd and vss.
- The input pair's upper substrate tap had no path to vss, leaving a
  finger up to 15.2 um from a wired tap. It now joins the vss spine (8.2
  um).


21. Run time of the extracted core
----------------------------------

Magic extracts every finger of the core as its own transistor, so the
first extraction held 360 MOSFET instances against about 60 evaluated in
the schematic, where m and nf make one instance. The whole-stage
transients then ran about 2.9 times slower than on the schematic (a
300 ns settle run at ss_cold took 42.5 s of CPU time against 14.7 s),
more than the CI time could carry with the 32 gain runs that
gain_error asks for. These changes brought them back:

- The OTA's PMOS sources are drawn as 11 fingers of 50 um a side instead
  of 55 of 10 um, the PMOS cascodes as 3 of 39 um and the NMOS cascodes
  as 3 of 9.1 um, all in the kit's widest bin. The core extracts to 224
  MOSFET instances. The 50 um fingers needed n-tap teeth between three
  source islands to meet the latch-up rule, and the folding-node wiring
  fell from 167 and 175 fF to 122 fF a side. Two function runs at tt
  started side by side ran 24% and 27% faster than on the former layout.
- The next stage's load writes this stage's sahra_tg unit as kit devices
  with m, so a group of eight units costs one device evaluation. The
  function bench at tt gave the same residue error (0.939 mV) in 261 s
  instead of 330 to 400 s.
- The transient benches use the KLU solver, which took a fifth less CPU
  time than the default on the settle bench at tt and gave the same
  figures at ss_cold. The settle and speedup benches step at 0.1 ns at
  most: at ss_cold every settling time stayed within 0.2 ns of a 50 ps
  run and the worst error at 40 ns read 0.0252% against 0.0238%. A
  0.5 ns limit, also tried, read errors at 40 ns up to five times too
  large and was dropped.
- A servo through 1 GH sets the CMFB node for the operating point of
  every transient bench (note 10 gives the cause). At the end of the
  first hold the output common mode then lies 1.3 mV from its steady
  level instead of 711 mV, and the warm-up falls from eight or ten
  conversions to two. With the servo and the long warm-up the function
  bench at tt read the same eight residues within 3 uV.
- The gain bench holds each point 200 ns instead of 500 ns. At tt its
  slopes read -0.076, -0.103 and -0.102% against -0.076, -0.097 and
  -0.102% with 500 ns holds (extracted core, same tree).

22. Output common mode and the CM replica
-----------------------------------------

The function bench now judges the output common mode against vcm 1 ns
before each capture (function_cm, 10 mV most, the CMFB budget). On the
extracted core it read 7.6, 6.5 and 6.2 mV low at tt, ss_cold and
ff_cold, and 11.7 mV low at the crossing of fast process with 85 C and
1.71 V (``signoff sim ... function`` at those corners and ``make
crossings``), where the start-up bench also never saw a correct common
mode. The loop bench's operating points showed the cause: the OTA
balances with vcmfb 15 to 20 mV below the vcmbias that the bias replica
gives, because the replica's input device and tail sit at another gm/ID
than the OTA's, and the CMFB switches' charge takes back about 10 mV of
it. The replica's control device xrctl is now 9% wider than 1/13 of
xctlp, which lowers vcmbias by 8 mV at tt. The same runs then read 2.1,
2.8 and 2.6 mV, and 3.9 mV at the fast, hot, low-supply crossing, where
the start-up bench took 1.10 us. That crossing is kept as the rows
function_cm_fast_hot and startup_fast_hot.

The planted fault fault_cmfb_polarity charges the refresh capacitors
with their references swapped. The common-mode loop stays negative, so
the outputs settle near 2 vcmbias - vcm, 169 to 254 mV below vcm at the
four corners, while the differential residue stays within 1.1 mV of its
target (``signoff sim signoff/sahra.toml function`` on a patched copy).
The residue rows cannot see it, and function_cm catches it.

23. rf on the extracted core
----------------------------

On the extracted core the speedup row fell to 1.45 at tt (CI run of
commit 13da61a), against 1.91 on the schematic: 0.1% settling took
18.5 ns with rf and 26.9 ns with rf shorted. The error crossed zero
near 9 ns, overshot to +0.42% and decayed with a time constant near
4 ns, the mark of a zero below the switch pole. The wiring of the
drawn core (about 70 fF on each bottom-plate node, 62 fF on each
summing node) had moved the pole, so the poly part sized for (m + 1)/gm
was too long. Settle runs of the d = +1 full-scale hold on the extracted
netlist with the poly length changed alone gave these 0.1% settling
times:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Poly length
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 2.0 um, 1.67 kOhm at ss_hot
     - 18.5 ns
     - 24.1 ns
     - 22.0 ns
     - 12.7 ns
   * - 1.5 um
     - 16.3 ns
     -
     -
     -
   * - 1.25 um, 1.27 kOhm at ss_hot
     - 10.3 ns
     - 16.7 ns
     - 16.1 ns
     - 11.2 ns
   * - 1.0 um
     - 11.4 ns
     - 17.8 ns
     - 16.9 ns
     - 10.2 ns
   * - 0.6 um
     - 13.8 ns
     -
     -
     -

1.25 um was kept, drawn and extracted again. The whole sign-off then
read speedup 1.97 and speedup_worst 1.65 at tt, and settling 0.028% at
ss_cold (CI run B, README).

24. Crossings of the ranges
---------------------------

``make crossings`` runs each block's shortest bench (function for the
comparators, clock generator, logic and bias, loop for the OTA, switches
and rf, cmloop for the CMFB, settle for the switch tracking, startup for
the bias start-up) at slow process with -40 C and 1.71 V (ss_cold, res
and cap high), fast process at 85 C and 1.71 V (ff_hot_low), slow
transistors with low res and cap at 85 C and 1.71 V (ss_rc_low) and fast
transistors with high res and cap at -40 C and 1.89 V (ff_rc_high), all
on the extracted core. Its first run, before note 22, missed function_cm
by 11.7 mV at ff_hot_low, where the start-up bench found no correct
common mode either. That case is now kept as the rows
function_cm_fast_hot and startup_fast_hot. The run on the design of CI
run B gave the figures below (``make crossings``, 583 s on 8 cores),
each row's worst, with every row met but the stretch row settling_30ns,
which misses at ss_cold as in the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - function (mV, 3 most)
     - 0.81
     - 1.04
     - 1.40
     - 0.71
   * - function_cm (mV, 10 most)
     - 2.83
     - 3.86
     - 5.32
     - 2.40
   * - settling (%, 0.1 most)
     - 0.0285
     - 0.0026
     - 0.0121
     - 0.0037
   * - settling_30ns (%, 0.1 most, stretch)
     - 0.193
     - 0.0071
     - 0.0190
     - 0.0097
   * - phase_margin (deg, 55 least)
     - 73.3
     - 75.7
     - 76.2
     - 78.0
   * - cm_phase_margin (deg, 45 least)
     - 79.7
     - 76.9
     - 73.6
     - 75.8
   * - startup (us, 2 most)
     - 1.20
     - 1.10
     - 1.00
     - 1.20
   * - op_check (mV, 10 most)
     - 0.35
     - 1.09
     - 1.07
     - 0.34
   * - handover (ns, 0.3 least)
     - 1.10
     - 0.80
     - 1.08
     - 0.68

The function bench was run again at the four crossings once the code
register was in the stage (``signoff sim
signoff/crossings/sahra_crossings.toml function --samples 0 --corner
ss_cold,ff_hot_low,ss_rc_low,ff_rc_high``). code_register gave no error
at any of them, the residue error was 1.40 mV at most (ss_rc_low) and the
output common mode 5.32 mV at most (ss_rc_low), and the phase timing
rows kept their least margins at ff_rc_high (handover 0.682 ns,
nonoverlap 0.391 ns).

25. Code register and the decode in SystemVerilog
-------------------------------------------------

The select decode and the code register are written twice, in
SystemVerilog (rtl/sahra_logic.sv) and from kit standard cells
(spice/logic.sp), which the transistor-level stage uses. The register is
two sky130_fd_sc_hd__dfrtn_1 flops clocked on p2 fall and cleared by
rstn, and code0 comes from an and2b_1 (dlo and not dhi), because dhi
high with dlo low never occurs. The register reads dhi and dlo straight
from the SR latches, so the decode's inner nets carry no added load.

The logic bench proves the two descriptions the same with Yosys. The
kit-cell subcircuit is turned into a structural Verilog netlist by
benches/logic/spice_to_verilog.py, with the cell functions from the
kit's Liberty, and a miter of both is proved by induction from a cycle
with rstn low. clk2fflogic keeps the clock edges and the clear as logic,
so a flop on the wrong edge or a missing clear fails the proof. The same
bench runs a self-checking testbench in Icarus over every ordered pair
of the 64 input combinations and 16 conversions with the timing table's
sequences, and a reset test that fails on any unknown or floating output
from 0.05 ns after rstn falls. Icarus 13's $isunknown returned 1 on known
values, so both testbenches test each bit for 0 and 1 instead.

The function bench reads code1 and code0 1 ns after each judged hold's
p2 fall and counts every code other than d + 1 in the row code_register.
``signoff sim signoff/sahra.toml function`` gave no error at tt, at tt
with 85 C and 1.71 V, and at ss_cold, with the residues unchanged within a
few uV and the output common mode within 7 uV. The phase timing moved
by 2 ps at most, because the two flops' clock pins now load p2.

26. Timing of the logic through the stock flow
----------------------------------------------

flow/run.py runs the kit's stock OpenROAD flow on sky130hd for
rtl/sahra_logic.sv with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty of sky130_fd_sc_hd and a 5% derate. No Liberty of the kit
sits at 1.71 V. The slow one bounds the specification's slow corners by
its lower supply. The constraints follow the timing
table. The decisions arrive at most 0.5 ns after p2 rise, because a
copy of the settle bench that also printed the comparators' ready time,
run at ss_cold, gave ready 0.08 to 0.27 ns before p2 rise on holds 10 to
15 mV past a threshold.
Every select is on by p2 rise + 1.5 ns and off within 0.5 ns of p2 fall,
before p1 rises.

The first run missed setup by 0.72 ns at the slow corner. The tree
builder buffered p2 ahead of the select gates and synthesis moved p2 to
the first gate of each select, so the selects fell 0.64 to 1.0 ns after
p2. The code outputs came 1.72 ns after p2 fall against the ports
table's 1 ns, because the tree added 0.77 ns ahead of the 0.95 ns
dfrtn_1. Each select pair is now a module that synthesis keeps whole,
with p2 into its last gate, and the register clocks on its own inverted
copy of p2, so the tree is built behind that inverter and never touches
p2. Active-low code blocks keep every select two gates from the
decisions. Those changes gave -0.100, +0.046 and, with a 0.1 ns repair
margin, +0.117 ns at the slow corner (``python3 flow/run.py``, three
runs), with the selects off 0.33 to 0.36 ns after p2 fall.

The routed register gives the code 1.50 ns after p2 fall at the slow
Liberty (inverter, two tree buffers and a dfrtp_1), and no kit flop
reaches the ports table's 1 ns there with the derate (dfrtn_1 alone
takes 1.00 ns). The code outputs are therefore specified valid from
p2 fall + 2.0 ns, in the datasheet and in the flow's constraints. The
stage itself uses the kit-cell register of spice/logic.sp, with no tree,
whose code the function bench reads 1 ns after p2 fall at every corner
and crossing. rstn may change only within 2 ns of clk rise, so its
release stays half a period from the capturing fall, and the constraints
time its recovery and removal on that window.

27. Hold model and its agreement
--------------------------------

The model (sahra/model.py) first took each switch's on-resistance from
the network at the hold's final level. At ss_cold and ss_hot it then
tracked the transistors worst on the holds just past a threshold with
d = +1 and -1, 15 ns into the hold (model_track 24.7 and 27.3 against
10). Those holds step the DAC by vref - vin, so the Cs bottom plate moves
from near mid-rail to a reference and the output and feedback nodes from
mid-rail to the residue. On that path the DAC switch, the next stage's
switch and, less so, the feedback switch and its replica are weaker than
at the final level, so the model settled too fast with rf shorted and
overshot too far with rf in place. The network deck now reads each
switch's conductance at 15 levels between -0.35 and 0.35 V a side, and
the model integrates it over the channel as the nodes move. Each table is
scaled to 1 at the final level, so the small-signal network, the final
value and the doublet figure are unchanged. On the same ss_cold records
(``python3 -m sahra.model --reuse``) model_track went from 24.7 to 12.7
and model_agreement from 0.012 to 0.006 mV, and at tt from 4.3 to 4.6
and 0.0075 to 0.0080 mV. Reading the OTA's transfer curve at each hold's
own output levels instead of at mid-rail moved the curve by less than
0.2% and model_track by 0.2, so it was not kept. The worst item left is
the full-scale hold with rf 15 ns into the hold at ss_cold (-1.70 mV
against -1.32 mV), where the next stage's switch table dominates.

An earlier --reuse figure was read while the network deck was still
writing its log. --reuse now fails unless every deck's log is complete,
and ngspice's own notes go to a file of their own, because they once
split a record line of the log in two.

28. rf poly cut on the model's doublet
--------------------------------------

The model's doublet figures put the rf zero below the nearest pole at
every corner and code: by 5 to 6% at tt and 3 to 6% at ss_hot, by 9 to
11% at ff_cold, and by 5% at ss_cold except on the d = +1 and -1 holds
just past a threshold, where it was 20.1% (zero 27.2 MHz, pole
34.0 MHz). On those holds the DAC switch sits at a reference, 7.2 kOhm
at ss_cold against 8.0 kOhm to vcm, which lifts the switch pole, while the
feedback switch and its replica sit near mid-rail. The whole Cf branch
holds two copies of ron_f and the poly, so a shorter poly lifts the zero
at every corner. The poly was cut from 1.25 to 0.7 um (1.27 to
0.97 kOhm at ss_hot, sized in the sizing sheet). At 0.5 um Magic's rules
read the resistor as narrower than 0.35 um. A copy of the design with the
shorter poly gave, on the model bench at ss_cold, model_doublet 15.6%,
settling 0.023% at 40 ns against 0.028% before, and 0.145% at 30 ns
against 0.193%, and at tt every hold within 0.1% by 14.5 ns
(``signoff sim signoff/sahra.toml model --corner ss_cold`` and
``--corner tt``, settling read from the bench's own stage records by
``python -m sahra.settling``). The figures at every corner are those of
the last sign-off run.

29. Loop bench stopped at tt after the rf cut
---------------------------------------------

With the rf poly at 0.7 um, the loop bench's transient of the dpos_edge
case stopped at its first step at tt, with the timestep too small at
ibias, in the whole sign-off run of that design. The other eight cases
at tt and all nine at the other corners ran. Solving with Gear
integration stopped at the same point. The bench now puts 1 pF of bias
line on ibias, as a bias current brought from outside the block has,
and then ran every case at tt with phase margins of 78.9 to 79.8 deg
(``signoff sim signoff/sahra.toml loop --corner tt`` on a copy).

30. Crossings of the final design
---------------------------------

``make crossings`` was run again on the design of CI run C, with the rf
poly at 0.7 um, the code register and the 1 pF on ibias in the loop
bench. Every row was met at the four crossings, with settling 0.023%
(ss_cold), phase margin 73.0 deg (ss_cold), cm_phase_margin 73.6 deg
(ss_rc_low), function 1.40 mV and function_cm 5.31 mV (ss_rc_low),
code_register and function_code with no error, select_valid 0.28 ns,
startup 1.20 us and op_check 1.09 mV at most. The stretch row
settling_30ns missed at ss_cold as in the sign-off (0.145%).

31. Model bench hung on the textbook rf at ff_cold
--------------------------------------------------

The planted fault of rf sized by the textbook formula ran the model
bench at every corner. In CI run C it moved model_doublet to 73, 67 and
66% at tt, ss_hot and ss_cold, but at ff_cold one point of the network
deck's switch tables failed its operating point after gmin and source
stepping, and ngspice fell back to a transient operating point that was
still running after an hour. The entry was taken out of the
configuration and is listed in signoff/pending. The deck must fail such
a point at once before the entry comes back. The fault is still judged
by settling (a listed miss, 0.082% at ss_hot) and by speedup (0.93 at
tt).

32. Sampled noise from the circuit's own capacitance
----------------------------------------------------

The noise row added kT/C for 0.5 pF Cs and Cf at every corner and left
out the summing node's own capacitance, so its sampled term read
198.9 uVrms everywhere. The charge sampled on a summing node has the
variance kT (Cs + Cf + Cp), and the hold puts it on Cf, so the term is
kT / (beta Cf) per side. The noise bench now reads both in hold at its own
corner from the circuit it runs. A current into the OTA output gives beta
as v(sum)/v(out), and a current into the summing node then gives Cf from
the charge balance at that node, whatever the loop gain. Neither read
counts the bottom-plate wiring, which an admittance read in the sampling
state would add. The post-processing fails a read that is missing or
garbled, or that puts beta outside 0.2 to 0.6 or Cf outside 0.3 to
0.7 pF. A test runs the bench's own read on a network of kit MIM units
with a known 150 fF on each summing node and holds beta and Cf to 1%,
where leaving out the parasitic would be 17% off.

On the design of CI run C the bench read beta 0.443, 0.449 and 0.455 and
Cf 449, 514 and 585 fF at ff_cold, tt and ss_cold (85 C), so the sampled
term became 223.1, 206.9 and 192.8 uVrms and the totals 449.4, 424.1 and
395.9 uVrms (``signoff sim signoff/sahra.toml noise --corner C``). The
row was met at ff_cold by 0.6 uV, and note 33 gives the margin.

33. Noise margin in the OTA's sources and sinks
-----------------------------------------------

With the sampled term read at its own corner (note 32), the noise row read
449.4 uVrms at ff_cold, against 450. A copy of the noise bench that asks
ngspice for each device's share of the output noise (``noise ... 1``,
integrated per device) on the schematic core at ff_cold and 85 C put the
hold noise (381.0 uVrms) in these devices, as shares of its power: the
NMOS sinks 29.9% (the part on vbn 16.3%, the CMFB control part 13.6%), the
input pair 20.9%, the PMOS sources 16.8%, the vcm DAC switch 13.2%, the
feedback switches and rf replicas 13.3%, the cascodes 3.4% and the next
stage 2.5%. The OTA's noise factor came mostly from sinks and sources at
gm/ID 13 and 9.3 beside a pair at 11.1. Each lever was tried on that bench
before any layout (hold noise at ff_cold, 85 C, schematic core):

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Change
     - Hold noise
   * - As landed
     - 381.0 uV
   * - Tail and sink unit at l = 2 (vbn lifted)
     - 374.9 uV
   * - and the control devices at l = 1.5
     - 367.4 uV
   * - and the sources at l = 3
     - 364.5 uV
   * - Unit at l = 4 and control devices at l = 3
     - 347.7 uV
   * - Whole sink on vcmfb at gm/ID near 6.6
     - 351.8 uV
   * - Whole sink on vcmfb at gm/ID 6.5 (l = 2), sources at gm/ID 8
     - 349.0 uV

A lower gm/ID on vbn also lifts the tail's Vdsat, which sat at 0.243 V under
0.264 V of drain room with the unit at l = 4, so the tail keeps its unit and
the sinks no longer share it. The whole sink of each side is now one device
on the CMFB output (gm/ID 6.5 at ss_hot), and the bias replica's sink has
its gate on vcmbias. The PMOS sources are 11 fingers of 34 um a side at
gm/ID 8 (2.2 mS), and the bias copies of the source shrank with them. The
sink's Vds is still set by xcnt (0.23 V at ss_cold), because a larger drop
left the NMOS cascode 0.04 V from saturation at ss_hot with the output at
0.65 V and cost 0.6 dB of full-scale loop gain there. On the schematic core
the full-scale loop gain at ss_hot fell from 56.4 to 54.9 dB (``signoff
sim signoff/sahra.toml loop --corner ss_hot --schematic``).

The sink was first drawn as four 8.45 um fingers at l = 2 a side. Its gates
then put about 0.8 pF on vcmfb against 90 fF of sense capacitance, and a
copy of the start-up bench that held vcmfb at vdd until the clock started
took 1.90 us at ff_cold on the extracted core and 2.10 us on the schematic
core at ff_cold with 85 C and 1.71 V, against 1.30 us for the split sink
(R32 of the review). The sink is now four single-finger units of 4.54 um at
l = 1 a side, the same gm/ID with a quarter of the gate area, at 358.3
uVrms of hold noise at ff_cold instead of 355.0.

With the whole sink at gm/ID 6.5, an exact 1/13 replica sink left the
output common mode 23 mV low at tt, so function_cm missed and the
start-up bench never saw a correct common mode. The replica's source is
drawn in 7.2 um fingers against the OTA's 34 um and carries about 5% more
than 1/13 of xsrcp at tt (R33 of the review). The replica's sink is now 13%
wider than 1/13 of xsnkp, and the function bench read 2.3 and 3.8 mV at tt
and ff_cold, and 2.8 and 1.4 mV with 85 C and 1.71 V (extracted core,
``--samples 0``).

The sizing sheet carries the new targets, and the drawn core's sink row
is one row of AABBBBAA fingers, mirrored about its centre, with a dummy on
vss at each end. On the extracted core the noise bench then read 358.3
uVrms of hold noise and 422.1 uVrms in total at ff_cold (beta 0.443, Cf
449 fF) at 85 C. The figures of every corner are those of the last
sign-off run.

34. Reference DAC units sized for the middle of the output range
-----------------------------------------------------------------

At ss_cold the d = +1 and -1 holds just past a threshold reached 0.1% at
32.1 and 31.9 ns, against 22 ns for every other hold, and read 0.146% at
30 ns (settle bench at ss_cold on the design of note 33). In those holds
the DAC switch is on at a reference while the feedback switch and the rf
replica sit at the residue near mid-rail. sahra_tgb conducts 7.14, 8.03 and
7.13 kOhm at 0.65, 0.9 and 1.15 V at ss_cold against 5.44 to 5.52 kOhm at
tt (sizing sheet), so the Cf branch is about 0.9 kOhm too long there and the
zero falls below the switch pole.

The sheet's tables showed no flatter unit. Of the swept lvt fingers (n 0.42
um at l = 0.15, 0.2 and 0.4, p 0.42, 1.4 and 2.0 um) in any of five width
ratios, with the widths set for 5.45 kOhm at tt, every pair spread at least
13% from 0.65 to 1.15 V at ss_cold, and the present unit spread least. The
hump comes from both devices running near threshold at mid-rail at 1.71 V
and -40 C, which no ratio of widths removes.

The outputs of d = +1 holds span 0.775 to 1.15 V on the p side and those of
d = -1 holds the mirror of that range, so a DAC unit that tracks sahra_tgb at
the middle of its code's range splits the mismatch between the two ends of
the range. At ss_cold the difference of DAC and feedback switch, averaged
over both sides, went from -836 Ohm (d = +1 or -1 with a residue of 0) to
+723 Ohm (full scale). The vrefp paths
now use sahra_tgbp (n 0.68 um, p 1.25 um, l = 0.4), whose on-resistance at
1.15 V follows sahra_tgb at 0.96 V within 1.4% at the four corners, and the
vrefn paths use sahra_tgbn (n 0.44 um at l = 0.5, p 1.92 um), which follows
it at 0.84 V within 2.4%. The vcm path keeps sahra_tgb, because d = 0 holds
keep their outputs near mid-rail. The full-scale holds now carry the
opposite mismatch of about 10% at ss_cold, and the edge holds a smaller
one.

A first cut of the two units (n 0.6 um for vrefp, n 0.42 um at l = 0.45 and
p 1.89 um for vrefn) in the stage alone gave, on the settle bench at ss_cold,
0.1% within 23.3 ns for every hold, 0.038% at 30 ns and 0.011% at 40 ns, and
at tt, ss_hot and ff_cold 0.039% at 30 ns at most. Three sizings of the
units were then run through the doublet and settle benches at ss_cold on the
extracted core, each named by the output level that it follows:

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 14 14 14

   * - Level followed
     - Doublet, full-scale holds
     - Doublet, edge holds
     - Full-scale 0.1%
     - Edge 0.1%
     - Error at 30 ns
   * - 0.96 and 0.84 V (kept)
     - 9.8%
     - 2.8%
     - 23.9 ns
     - 20.5 ns
     - 0.034%
   * - 1.045 and 0.755 V
     - 6.6%
     - 6.6%
     - 22.1 ns
     - 27.4 ns
     - 0.069%
   * - 1.08 and 0.72 V
     - 4.0%
     - 8.7%
     - 21.1 ns
     - 29.5 ns
     - 0.092%

A zero below the pole leaves a slow tail, and one above it a fast
overshoot, so the sizing that puts the full-scale holds' zero above their
pole settles fastest, although its doublet figure is the largest, and it
is kept. No sizing brings both kinds of hold within 5%, because the unit's
on-resistance moves by 12% across the output range of one code at ss_cold. The speedup at tt fell from 1.96 to 1.84 (speedup_worst 1.92),
because the vrefp unit sits 2% above sahra_tgb at 1.15 V at tt.

35. Model decks that fail at once
---------------------------------

The model's three decks now switch off ngspice's transient operating
point (``optran 1 1 1 0 1u 0``) and read ``$sim_status`` after every op,
ac, noise and tran. A point that does not converge prints its deck and
point and ends the run with ``quit 1``, and the model bench quotes that
line and exits with 1. A copy of the network deck with a planted point
that has no operating point (tests/cases/model_bad_point.patch, run by
tests/test_model.py on the schematic cells at tt) stops at that point in
about 7 s, where the former deck ran on through a failed transient
operating point and was failed only by its error notes after 98 s.

model_doublet now comes from a bench of its own, doublet (``python3 -m
sahra.model --doublet``), which runs the network deck alone. On the design
of CI run C it read 1.19% at tt and 2.37% at ff_cold, with the network
records at tt identical to those of the former deck. In a copy with the
textbook-rf patch it read 73.1% at tt, and at ff_cold it exited after 178 s
with "network: ac failed on the DAC switch table at level -0.15, code z",
so fault_rf_textbook_model is an entry again, aimed at the doublet bench.

The model's stage deck now holds each judged hold for 150 ns instead of
500 ns and reads its final value 146 ns into the hold. In the former deck's
records at tt every hold's final value at 100 ns lay within 0.2 uV of its
value at 500 ns. The stage deck's CPU time at tt fell from 409 s to 195 s
and the model bench's from 679 s to 473 s, with model_agreement and
model_track unchanged within 3 uV (``signoff sim signoff/sahra.toml model
--corner tt``). The model's sampled noise term is kT / (beta Cf) with beta
and Cf from its own network, as in the noise bench (note 32).

36. CI time of the transistor benches
-------------------------------------

Most of the transistor benches spent their time at a fixed step limit. The
settle and speedup decks stepped at 0.1 ns through holds whose tails are
quiet, so a settle record held 51,000 time points. ngspice's
truncation-error tolerance (trtol) is now 0.5 instead of 7 in the settle,
speedup, function, gain, startup and power decks, and their step limit is
0.5 ns. The step then stays at 10 to 40 ps through every edge and the
first 8 ns of each hold, where the settling error is made, and opens to
0.5 ns in the tails, so a settle record holds 15,600 points. The ramp deck,
whose time goes to clock edges, keeps the default tolerance and steps at
1 ns at most, because the tighter tolerance more than doubled its time.
Each deck was compared on the design of CI run C at tt and ss_cold with its
former setting, and against a finer step where a figure sits near its
limit (``signoff sim`` of each bench, and ngspice runs of the same decks at
each setting). The table below gives the largest change of each bench's
figures and its CPU time at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 60 20

   * - Bench
     - Change of the figures
     - CPU at tt
   * - settle
     - within 0.0002% and 0.04 ns of a 50 ps run at ss_cold, as before
     - 209 to 75 s
   * - speedup
     - ratio 2.057 to 2.076 at tt, 0.006 at ss_cold
     - 432 to 174 s
   * - function
     - within 0.004 mV, 0.003 mV and 3 ps of a 20 ps run at ff_cold
     - 86 to 44 s
   * - gain
     - within 0.0016% of a 25 ps run at ss_cold (0.012% before)
     - 80 to 51 s
   * - startup
     - same start-up time at tt, ss_cold and ff_cold at 85 C
     - 171 to 121 s
   * - power
     - 0.4 uW
     - 59 to 47 s
   * - ramp
     - largest residue within 0.03 mV
     - 178 to 153 s

The function bench's phase timings and output common mode now lie closer
to the 20 ps run than the former 50 ps limit did (nonoverlap at ff_cold
2.3 ps from it against 7.9 ps). .ci/run prints the wall time of each
configuration's sign-off beside the total.

37. Drawing the shorter sources and the new sink row
----------------------------------------------------

With the sources cut to 34 um fingers the PMOS cascodes stood 5 um taller
than the sources, and the first drawing failed in signoff
(``signoff run signoff/sahra_core.toml --only drc,lvs``). The met1 line
from the tap strip over the sources to the vdd spine crossed the
cascodes' stripes, so LVS found oap, oam and vdd shorted, and the n-tap
tooth between the two rows, now as tall as the cascodes, came 0.25 um
from the strip's implant (nsdm.1, 0.38 um). Joining the strip to the tooth
instead put their contacts on two grids (licon.2, mcon.2). The strip now
reaches the vdd rail by three met1 risers over the sources, the tooth
between the rows stops at the sources' top, and the n-well covers the
taller cascodes. The first sink pattern, ABBAABBA, put a drain of the p
side at both ends, which would have tied both end dummies to sinkp. The
even pattern is now mirrored whole AABB groups, whose ends are sources on
vss. DRC and LVS then passed, and the core shrank from 131 x 158 um to
131 x 144 um.

38. A comment edit that broke a planted fault
---------------------------------------------

CI run F (commit 2bb0e72) failed its faults phase, because a comment on
the rf poly line of spice/rf.sp had changed and the textbook-rf patch,
which replaces that line, no longer applied. Its three entries errored
before any simulation. The patch was made again against the new line and
checked with ``patch -p1 --dry-run`` and ``git apply --check`` in a clean
clone, and CI run G of commit 5a38d33 caught the faults as before. A
change to a line that a planted patch edits needs the patch checked in the
same change.
