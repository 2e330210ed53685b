* Eggref cells, schematic style: named units, inline comments, a continuation line
.subckt eggref_core VREF X Y VSS
XQ1 VSS VSS X sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1 VREF X VSS sky130_fd_pr__res_high_po w=2 l=10
.ends eggref_core

.subckt eggref_pair X Y TAIL D1 D2 TM VDD VSS
XMTMP TM_B TM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTMN TM_B TM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ unit 1
XMA2 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMA3 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1
+ ad=21.75 as=21.75 pd=150.58 ps=150.58
XMA4 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMB1 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMB2 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMB3 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMB4 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
XSGA_YN GATE_A TM_B Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGA_YP GATE_A TM Y VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB_XN GATE_B TM_B X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB_XP GATE_B TM X VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGA_XN GATE_A TM X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGA_XP GATE_A TM_B X VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB_YN GATE_B TM Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB_YP GATE_B TM_B Y VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWGATEA GATE_A VSS 15f
CWGATEB GATE_B VSS 15f
.ends eggref_pair

.subckt eggref_amp TAIL D1 D2 VREF PBIAS NBIAS EN VDD VSS
XMTAIL1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOTHER D1 GATE_A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends eggref_amp
