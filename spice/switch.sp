* =====================================================================
*  switch.sp -- lvt transmission-gate unit, bodies on the rails
* =====================================================================
* Every switch whose bodies stay on the rails is a whole number of these
* units in parallel: sampling, top-plate, summing-node short and output
* reset. The switches that must track each other use sahra_tgb and its
* reference variants.

.subckt sahra_tg a b on onb vdd vss
xn a on  b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.2  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least lvt width, l=0.2 sets ron of the unit at tt; width to 0.01 um
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=2.0  l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ least lvt length: 4.4, 4.8, 4.2 kOhm at tt and 7.2, 12.0, 4.8 kOhm at ss_cold at 0.65, 0.9, 1.15 V; width to 0.05 um
.ends sahra_tg
