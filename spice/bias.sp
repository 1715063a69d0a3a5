* =====================================================================
*  bias.sp -- bias mirrors, cascode biases and CM replica
* =====================================================================

* widths to 0.01 um
.subckt sahra_bias ibias vbn vbp vcasn vcasp vcmbias vdd vss

* ---------------------------------------------------------------------
*  Reference input
* ---------------------------------------------------------------------
xref      ibias   ibias   vss     vss  sky130_fd_pr__nfet_01v8     w=4      l=2    nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58    m=2   mult=2   $ gm/ID 11.7 at ss_hot; l=2 keeps xbpn within 3% at 0.3 V less drain; width to 5%
xbpn      vbp     ibias   vss     vss  sky130_fd_pr__nfet_01v8     w=4      l=2    nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58    m=2   mult=2   $ copy of xref, 10 uA into the PMOS reference
xcpn      vcasp   ibias   vss     vss  sky130_fd_pr__nfet_01v8     w=4      l=2    nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58                      $ half of xref, 5 uA

* ---------------------------------------------------------------------
*  PMOS reference, vbp
* ---------------------------------------------------------------------
xbppc     vbp     vcasp   pbp     vdd  sky130_fd_pr__pfet_01v8     w=9      l=0.5  nf=1   ad=2.61    as=2.61    pd=18.58   ps=18.58                     $ 1/13 of the OTA cascode, 10 uA
xbpp      pbp     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=13.6   l=2    nf=1   ad=3.944   as=3.944   pd=27.78   ps=27.78                     $ 2/55 of the OTA source, 10 uA

* ---------------------------------------------------------------------
*  PMOS cascode bias, vcasp
* ---------------------------------------------------------------------
xcpd      vcasp   vcasp   pcp     vdd  sky130_fd_pr__pfet_01v8     w=4.5    l=0.5  nf=1   ad=1.305   as=1.305   pd=9.58    ps=9.58                      $ 1/26 of the OTA cascode, same gm/ID at 5 uA
xcpt      pcp     vcasp   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.5    l=2    nf=1   ad=0.435   as=0.435   pd=3.58    ps=3.58                      $ triode, 0.26 V (ss_cold) to 0.34 V (ss_hot) across the sources; width to 10%

* ---------------------------------------------------------------------
*  NMOS cascode bias, vcasn
* ---------------------------------------------------------------------
xcnp      pcn     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=6.8    l=2    nf=1   ad=1.972   as=1.972   pd=14.18   ps=14.18                     $ 1/55 of the OTA source, 5 uA
xcnpc     vcasn   vcasp   pcn     vdd  sky130_fd_pr__pfet_01v8     w=4.5    l=0.5  nf=1   ad=1.305   as=1.305   pd=9.58    ps=9.58                      $ 1/26 of the OTA cascode
xcnd      vcasn   vcasn   ncn     vss  sky130_fd_pr__nfet_01v8     w=1.05   l=0.75 nf=1   ad=0.3045  as=0.3045  pd=2.68    ps=2.68                      $ 1/26 of the OTA NMOS cascode, same gm/ID at 5 uA
xcnt      ncn     vcasn   vss     vss  sky130_fd_pr__nfet_01v8     w=0.52   l=2.2  nf=1   ad=0.1508  as=0.1508  pd=1.62    ps=1.62                      $ triode, 0.23 V (ss_cold) to 0.32 V (ss_hot) across the sinks; width to 10%

* ---------------------------------------------------------------------
*  NMOS reference, vbn
* ---------------------------------------------------------------------
* a cascoded diode, so the tail and sinks copy it at their own drain voltage
xbnp      pbn     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=6.8    l=2    nf=1   ad=1.972   as=1.972   pd=14.18   ps=14.18                     $ 1/55 of the OTA source, 5 uA
xbnpc     vbn     vcasp   pbn     vdd  sky130_fd_pr__pfet_01v8     w=4.5    l=0.5  nf=1   ad=1.305   as=1.305   pd=9.58    ps=9.58                      $ 1/26 of the OTA cascode
xbnc      vbn     vcasn   nbn     vss  sky130_fd_pr__nfet_01v8     w=1.05   l=0.75 nf=1   ad=0.3045  as=0.3045  pd=2.68    ps=2.68                      $ 1/26 of the OTA NMOS cascode, same gm/ID at 5 uA
xbn       nbn     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=3.2    l=1    nf=1   ad=0.928   as=0.928   pd=6.98    ps=6.98                      $ one OTA tail finger, 5 uA

* ---------------------------------------------------------------------
*  Common-mode replica, 1/13 of one OTA half
* ---------------------------------------------------------------------
* Its sink is diode-connected through the cascodes, so vcmbias is the
* vcmfb level that balances an OTA half with its output at mid-rail.
xrsrc     rfold   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=28.77  l=2    nf=4   ad=4.172   as=6.258   pd=29.93   ps=44.9                      $ 1/13 of xsrcp
xrin      rfold   vbn     rtail   vss  sky130_fd_pr__nfet_01v8_lvt w=34     l=0.5  nf=4   ad=4.93    as=7.395   pd=35.16   ps=52.74                     $ gm/ID 19.9 at ss_hot puts rtail near the OTA tail voltage; width to 10%
xrtail    rtail   vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=3.446  l=1    nf=1   ad=0.9993  as=0.9993  pd=7.472   ps=7.472   m=2   mult=2   $ 1/26 of xtail in two copies
xrcp      vcmbias vcasp   rfold   vdd  sky130_fd_pr__pfet_01v8     w=9      l=0.5  nf=1   ad=2.61    as=2.61    pd=18.58   ps=18.58                     $ 1/13 of xcasp
xrcn      vcmbias vcasn   rsink   vss  sky130_fd_pr__nfet_01v8     w=2.1    l=0.75 nf=1   ad=0.609   as=0.609   pd=4.78    ps=4.78                      $ 1/13 of xcanp
xrsnk     rsink   vcmbias vss     vss  sky130_fd_pr__nfet_01v8     w=1.58   l=1    nf=1   ad=0.4582  as=0.4582  pd=3.74    ps=3.74                      $ 1/13 of xsnkp and 13% wider, which centres the output common mode

.ends sahra_bias
