* The cells of bench macro
* eggref, extracted by Magic
.subckt eggref VDD VSS EN TM VREF
X0 net_1 net_2 VSS sky130_fd_pr__res_high_po w=2 l=10
Xcore VREF x y
+ VSS eggref_core
Cw0 EN VDD 1.36286e-14
.ends
