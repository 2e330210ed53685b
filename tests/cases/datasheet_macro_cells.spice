* The cells of bench macro
* eggref, extracted by Magic
.subckt eggref VDD VSS EN TM VREF
X0 net_1 net_2
+ VSS sky130_fd_pr__res_high_po w=2 l=10
X1 VDD pbias VREF VDD sky130_fd_pr__pfet_01v8 ad=2.4 pd=8.6 as=2.4 ps=8.6 w=8 l=4
X2 VSS VSS emitter2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Cw0 EN VDD 1.36286e-14
.ends
