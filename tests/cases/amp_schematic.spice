* Eggref amplifier, schematic style: mirror fingers, swap gates and drivers on D1 and D2
.subckt eggref_amp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD VSS
XMLOAD1A MIRROR_1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLOAD1B MIRROR_1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLOAD2A MIRROR_2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ device 2
XMLOAD2B MIRROR_2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSM1_1N MIRROR_1 TM_B D1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSM1_2N MIRROR_1 TM D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDRIVE1A VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
CWD1 D1 VSS 12f
.ends eggref_amp

.subckt eggref_other D1 MIRROR_1 VSS
XMOTHER MIRROR_1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8
.ends eggref_other
