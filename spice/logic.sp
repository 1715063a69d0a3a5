* =====================================================================
*  logic.sp -- DAC select decode and code register
* =====================================================================

.subckt sahra_logic p2 dhi dlo rdyhi rdylo selp selpb selz selzb seln selnb
+ code1 code0 rstn vdd vss

* code complements and tie
Xinvhi    dhi                         vss vss vdd vdd dhi_n  sky130_fd_sc_hd__inv_1
Xinvlo    dlo                         vss vss vdd vdd dlo_n  sky130_fd_sc_hd__inv_1
Xtie                                  vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* code and ready
Xenp      rdyhi  rdylo  dhi           vss vss vdd vdd enp    sky130_fd_sc_hd__and3_1
Xenz      rdyhi  rdylo  dhi_n  dlo    vss vss vdd vdd enz    sky130_fd_sc_hd__and4_1
Xenn      rdyhi  rdylo  dhi_n  dlo_n  vss vss vdd vdd enn    sky130_fd_sc_hd__and4_1

* selects, last gate on p2
* The true select has two stages and the complement one, so the complement
* uses a three-high stack with one input tied high to land its fall on the
* true rise.
Xselp     p2     enp                  vss vss vdd vdd selp   sky130_fd_sc_hd__and2_4 $ 15 fF load
Xselpb    p2     enp    tie_hi        vss vss vdd vdd selpb  sky130_fd_sc_hd__nand3_1 $ stack delay matches the true edge
Xselz     p2     enz                  vss vss vdd vdd selz   sky130_fd_sc_hd__and2_4 $ 15 fF load
Xselzb    p2     enz    tie_hi        vss vss vdd vdd selzb  sky130_fd_sc_hd__nand3_1 $ stack delay matches the true edge
Xseln     p2     enn                  vss vss vdd vdd seln   sky130_fd_sc_hd__and2_4 $ 15 fF load
Xselnb    p2     enn    tie_hi        vss vss vdd vdd selnb  sky130_fd_sc_hd__nand3_1 $ stack delay matches the true edge

* code register, d + 1 on p2 fall
* dhi high with dlo low never occurs, so dhi alone gives code 10. The
* register reads dhi and dlo rather than the decode's inner nets, so the
* selects see no added load.
Xcode0d   dhi    dlo                  vss vss vdd vdd code0d sky130_fd_sc_hd__and2b_1 $ least size, one D input
Xcode1    p2     dhi    rstn          vss vss vdd vdd code1  sky130_fd_sc_hd__dfrtn_1 $ least size for 15 fF load
Xcode0    p2     code0d rstn          vss vss vdd vdd code0  sky130_fd_sc_hd__dfrtn_1 $ least size for 15 fF load

.ends sahra_logic
