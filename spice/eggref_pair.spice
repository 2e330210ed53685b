* Eggref input pair with offset swap
.subckt eggref_pair X Y TAIL D1 D2 TM VDD VSS

* test mode inverter
XMTMP TM_B TM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTMN TM_B TM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair, four units a side
* 1187 um2 a side for 0.40 mV sigma of offset, W/L kept near 38 for the headroom at both ends, wells on VDD
XMA1 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=106 L=2.8 nf=1 ad=30.74 as=30.74 pd=212.6 ps=212.6
XMA2 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=106 L=2.8 nf=1 ad=30.74 as=30.74 pd=212.6 ps=212.6
XMA3 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=106 L=2.8 nf=1 ad=30.74 as=30.74 pd=212.6 ps=212.6
XMA4 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=106 L=2.8 nf=1 ad=30.74 as=30.74 pd=212.6 ps=212.6
XMB1 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=106 L=2.8 nf=1 ad=30.74 as=30.74 pd=212.6 ps=212.6
XMB2 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=106 L=2.8 nf=1 ad=30.74 as=30.74 pd=212.6 ps=212.6
XMB3 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=106 L=2.8 nf=1 ad=30.74 as=30.74 pd=212.6 ps=212.6
XMB4 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=106 L=2.8 nf=1 ad=30.74 as=30.74 pd=212.6 ps=212.6

* gate swap
* TM low puts Y on pair A and X on pair B, TM high the reverse. No DC current, so L=0.5 for low leakage.
XSGA_YN GATE_A TM_B Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGA_YP GATE_A TM Y VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB_XN GATE_B TM_B X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB_XP GATE_B TM X VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGA_XN GATE_A TM X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGA_XP GATE_A TM_B X VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB_YN GATE_B TM Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGB_YP GATE_B TM_B Y VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drain swap
* TM low sends pair A to the mirror diode D1 and pair B to D2, TM high the reverse.
* The drains sit near 0.5 V at fs_hot, where the PMOS half barely conducts, so the NMOS half
* is W=8 for a drop under 10 mV at 3 uA.
XSDA_1N DRAIN_A TM_B D1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDA_1P DRAIN_A TM D1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDB_2N DRAIN_B TM_B D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDB_2P DRAIN_B TM D2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDA_2N DRAIN_A TM D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDA_2P DRAIN_A TM_B D2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDB_1N DRAIN_B TM D1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDB_1P DRAIN_B TM_B D1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends eggref_pair
