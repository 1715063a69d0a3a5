* logic_demo.sp -- kit-cell subcircuit for the Verilog writer
.subckt demo a b clk rn y q vdd vss
* a comment
Xn   a b  vss vss vdd vdd n  sky130_fd_sc_hd__nand2_1 $ size comment
Xi   n    vss vss vdd vdd y  sky130_fd_sc_hd__inv_1
Xq   clk y rn
+ vss vss vdd vdd q sky130_fd_sc_hd__dfrtn_1
.ends demo
