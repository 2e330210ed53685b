* Eggref amplifier as Magic extracts it: renumbered devices, drain and source in either order
.subckt eggref_amp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD VSS
X0 mirror_1 D1 VSS VSS sky130_fd_pr__nfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=8
X1 VSS D1 mirror_1 VSS sky130_fd_pr__nfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=8
X2 mirror_2 D1 VSS VSS sky130_fd_pr__nfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=8
X3 VSS D1 mirror_2 VSS sky130_fd_pr__nfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=8
X4 D1 tm_b mirror_1 VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X5 VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=8
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=8
C0 D1 mirror_1 8.6e-15
.ends
