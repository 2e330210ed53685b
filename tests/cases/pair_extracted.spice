* eggref_pair, extracted style: renumbered devices, fingers split in two, lowercase labels
.subckt eggref_pair X Y TAIL D1 D2 TM VDD
+ VSS
X0 TAIL gate_a drain_a VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X1 D1 tm_b drain_a VSS sky130_fd_pr__nfet_01v8 ad=2.4 pd=9.2 as=1.2 ps=4.6 w=4 l=0.5
X2 drain_a gate_a TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X3 gate_a tm_b X VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=3.2 as=0.6 ps=3.2 w=1 l=0.5
X4 TAIL gate_b drain_b VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X5 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=11.25 pd=38.7 as=0 ps=0 w=18.75 l=2
X6 drain_b gate_b TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X7 TAIL gate_a drain_a VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35
+ w=37.5 l=2
X8 gate_a tm_b Y VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.2 as=0.6 ps=3.2 w=1 l=0.5
X9 drain_b gate_b TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X10 X tm_b gate_b VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.2 as=0.6 ps=3.2 w=1 l=0.5
X11 drain_a gate_a TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X12 TAIL gate_a drain_a VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X13 TAIL gate_b drain_b VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X14 drain_a gate_a TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X15 drain_b gate_b TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X16 TAIL gate_a drain_a VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X17 TAIL gate_b drain_b VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X18 drain_b gate_b TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X19 drain_a gate_a TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
X20 TAIL gate_b drain_b VDD sky130_fd_pr__pfet_01v8_lvt ad=5.625 pd=19.35 as=5.625 ps=19.35 w=37.5 l=2
Cw0 gate_a VSS 1.52e-14
Cw1 drain_a gate_a 2.52189e-14
Cw2 gate_a gate_b 1.21923e-14
.ends eggref_pair
