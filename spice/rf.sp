* =====================================================================
*  rf.sp -- pole-zero cancelling resistance in series with Cf
* =====================================================================
* The Cf branch must hold m ron_s + (m + 1)/gm with m = Cs/Cf = 1. The
* feedback switch already gives ron_f = ron_s/2, so this network adds a
* second copy of that switch, driven by the same p2 levels so it tracks
* the feedback switch over corners and output level, and a poly resistor
* for (m + 1)/gm sized at ss_hot, where gm is lowest, then shortened for
* the wiring of the drawn core and again to 0.7 um, which lifts the zero
* onto the switch pole at every corner (Thermal Noise Effects Caused by
* Settling Time Optimization in Switched-Capacitor Circuits, section 2.1).
* At 0.5 um Magic's rules read a poly resistor narrower than 0.35 um.

.subckt sahra_rf a b on onb vdd vss

* poly part
xr a mid vss sky130_fd_pr__res_high_po w=0.69 l=0.7 $ 0.97 kOhm at ss_hot and 0.85 kOhm at tt, the zero within 10% of the switch pole at the sign-off corners; length to 0.1 um

* replica of the feedback switch, two units with their bodies on b as there
xs1 mid b on onb b b sahra_tgb
xs2 mid b on onb b b sahra_tgb
.ends sahra_rf
