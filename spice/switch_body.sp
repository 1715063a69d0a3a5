* =====================================================================
*  switch_body.sp -- lvt transmission-gate unit with its bodies as ports
* =====================================================================
* The switches whose on-resistance must track each other (the vcm DAC
* path, the feedback switch and the rf replica) are whole numbers of this
* unit, and the reference DAC paths use the two units below. A body on the rail
* lifts both thresholds at mid-rail, so the bodies are tied to a channel
* terminal, on the terminal whose order is fixed or where an off switch
* holds little. The NMOS then sits in a deep n-well. In p1 the feedback
* node floats between the off feedback switch and replica, so the replica
* can hold up to about 0.4 V and forward-bias a junction for a while. The
* node's 16 fF limits that current to a few nA.

.subckt sahra_tgb a b on onb nbody pbody
xn a on  b nbody sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, l=0.4 for 5.5 kOhm at tt; width to 0.01 um
xp a onb b pbody sky130_fd_pr__pfet_01v8_lvt w=1.4  l=0.4 nf=1 ad=0.406  as=0.406  pd=3.38 ps=3.38 $ 5.4 to 5.5 kOhm at tt and 7.1 to 8.0 kOhm at ss_cold from 0.65 to 1.15 V; width to 0.05 um
.ends sahra_tgb

* ---------------------------------------------------------------------
*  DAC units for the references
* ---------------------------------------------------------------------
* A d = +1 or -1 hold puts its DAC switch at a reference and the feedback
* switch and replica at the residue, which spans the middle of the range.
* The unit's hump at mid-rail at ss_cold would then leave the zero below
* the switch pole. Each reference unit is sized so its on-resistance at its
* own reference follows sahra_tgb at the middle of that code's output range
* (0.96 V for vrefp, 0.84 V for vrefn) at the sign-off corners.

.subckt sahra_tgbp a b on onb nbody pbody
xn a on  b nbody sky130_fd_pr__nfet_01v8_lvt w=0.68 l=0.4 nf=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 $ n wider than the unit's, which conducts little at 1.15 V and ss_cold; width to 0.01 um
xp a onb b pbody sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.4 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 5.6 kOhm at 1.15 V and tt, within 2% of sahra_tgb at 0.96 V at the four sign-off corners; width to 0.05 um
.ends sahra_tgbp

.subckt sahra_tgbn a b on onb nbody pbody
xn a on  b nbody sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.5 nf=1 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ longer than the unit's, which conducts most at 0.65 V; width to 0.01 um
xp a onb b pbody sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.4 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ 5.5 kOhm at 0.65 V and tt, within 3% of sahra_tgb at 0.84 V at the four sign-off corners; width to 0.05 um
.ends sahra_tgbn
