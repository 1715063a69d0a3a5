* =====================================================================
*  ota.sp -- folded-cascode OTA with lvt input pair
* =====================================================================

* widths to 0.01 um
.subckt sahra_ota inp inm outp outm vcmfb vbn vbp vcasn vcasp vdd vss

* ---------------------------------------------------------------------
*  Input pair and tail
* ---------------------------------------------------------------------
* gain from inp to outp is positive, from inm to outp negative
xinp      foldm   inp     tail    vss  sky130_fd_pr__nfet_01v8_lvt w=22.2   l=0.5  nf=2   ad=15.984  as=3.996   pd=91.68   ps=22.92                     $ gm/ID 11.1 at ss_hot, 1.50 mS at 135 uA, 54 fF of gate; width to 5%
xinm      foldp   inm     tail    vss  sky130_fd_pr__nfet_01v8_lvt w=22.2   l=0.5  nf=2   ad=15.984  as=3.996   pd=91.68   ps=22.92                     $ twin of xinp
* The tail is m copies of the single-finger unit that the bias diode and
* the replica copy, because the kit moves the corner threshold with the
* total width of an instance. mult keeps the mismatch of the whole device. Devices with
* several fingers keep them at 7 um or wider, so ngspice picks the same
* model bin whether or not it runs in HSPICE-compatible mode.
xtail     tail    vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=3.2    l=1    nf=1   ad=0.928   as=0.928   pd=6.98    ps=6.98    m=56  mult=56  $ 280 uA at gm/ID 12.8, vdsat 0.13 V at ss_hot under 0.22 V of drain room; width to 5%

* ---------------------------------------------------------------------
*  PMOS sources and cascodes
* ---------------------------------------------------------------------
xsrcp     foldp   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=374    l=2    nf=11  ad=73.44   as=79.56   pd=412.32  ps=446.68                 $ gm/ID 8 at ss_hot, 275 uA, 2.2 mS; l=2 for gm/gds 61 at ss_cold; width to 5%
xsrcm     foldm   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=374    l=2    nf=11  ad=73.44   as=79.56   pd=412.32  ps=446.68                 $ twin of the p side
xcasp     outp    vcasp   foldp   vdd  sky130_fd_pr__pfet_01v8     w=117    l=0.5  nf=3   ad=28.08   as=42.12   pd=157.44  ps=236.16                 $ gm/ID 11.1 at ss_hot, 138 uA, 80 mV over vdsat at 1.15 V out; width to 5%
xcasm     outm    vcasp   foldm   vdd  sky130_fd_pr__pfet_01v8     w=117    l=0.5  nf=3   ad=28.08   as=42.12   pd=157.44  ps=236.16                 $ twin of the p side

* ---------------------------------------------------------------------
*  NMOS cascodes and sinks
* ---------------------------------------------------------------------
xcanp     outp    vcasn   sinkp   vss  sky130_fd_pr__nfet_01v8     w=27.3   l=0.75 nf=3   ad=6.552   as=9.828   pd=37.84   ps=56.76                  $ gm/ID 9.7 at ss_hot in three 9.1 um fingers; l=0.75 for gm/gds 98; width to 5%
xcanm     outm    vcasn   sinkm   vss  sky130_fd_pr__nfet_01v8     w=27.3   l=0.75 nf=3   ad=6.552   as=9.828   pd=37.84   ps=56.76                  $ twin of the p side
* The CMFB controls the whole sink, so no sink shares the tail's gm/ID 13.
xsnkp     sinkp   vcmfb   vss     vss  sky130_fd_pr__nfet_01v8     w=4.54   l=1    nf=1   ad=1.3166  as=1.3166  pd=9.66    ps=9.66    m=4   mult=4  $ gm/ID 6.5 at ss_hot, 138 uA; the low gm/ID keeps the noise current small, l=1 keeps the gate load on vcmfb small; width to 5%
xsnkm     sinkm   vcmfb   vss     vss  sky130_fd_pr__nfet_01v8     w=4.54   l=1    nf=1   ad=1.3166  as=1.3166  pd=9.66    ps=9.66    m=4   mult=4  $ twin of the p side

.ends sahra_ota
