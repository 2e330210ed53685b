* Eggref input pair with offset swap
.subckt eggref_pair X Y TAIL D1 D2 TM VDD VSS

* test mode inverter
XMTMP TM_B TM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pin, minimum size
XMTMN TM_B TM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin, minimum size

* pair A, four units
* Four 150 um2 units a side give 600 um2, near 0.63 mV sigma of offset.
XMA1 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 600 um2 a side for offset, L=2 for gain within ss headroom
XMA2 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 600 um2 a side for offset, L=2 for gain within ss headroom
XMA3 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 600 um2 a side for offset, L=2 for gain within ss headroom
XMA4 DRAIN_A GATE_A TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 600 um2 a side for offset, L=2 for gain within ss headroom

* pair B, four units
XMB1 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ matches pair A
XMB2 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ matches pair A
XMB3 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ matches pair A
XMB4 DRAIN_B GATE_B TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=75 L=2 nf=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ matches pair A

* gate swap
* TM low puts Y on pair A and X on pair B, TM high the reverse.
XSGA_YN GATE_A TM_B Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, L=0.5 for leakage
XSGA_YP GATE_A TM Y VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, L=0.5 for leakage
XSGB_XN GATE_B TM_B X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, L=0.5 for leakage
XSGB_XP GATE_B TM X VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, L=0.5 for leakage
XSGA_XN GATE_A TM X VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, L=0.5 for leakage
XSGA_XP GATE_A TM_B X VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, L=0.5 for leakage
XSGB_YN GATE_B TM Y VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, L=0.5 for leakage
XSGB_YP GATE_B TM_B Y VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no DC current, L=0.5 for leakage

* drain swap
* TM low sends pair A to the mirror diode D1 and pair B to D2, TM high the reverse.
XSDA_1N DRAIN_A TM_B D1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA through it, drop under 10 mV
XSDA_1P DRAIN_A TM D1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA through it, drop under 10 mV
XSDB_2N DRAIN_B TM_B D2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA through it, drop under 10 mV
XSDB_2P DRAIN_B TM D2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA through it, drop under 10 mV
XSDA_2N DRAIN_A TM D2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA through it, drop under 10 mV
XSDA_2P DRAIN_A TM_B D2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA through it, drop under 10 mV
XSDB_1N DRAIN_B TM D1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA through it, drop under 10 mV
XSDB_1P DRAIN_B TM_B D1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 uA through it, drop under 10 mV

* estimated wiring
CWGATEA GATE_A VSS 15f
CWGATEB GATE_B VSS 15f
CWDRAINA DRAIN_A VSS 20f
CWDRAINB DRAIN_B VSS 20f
CWTAIL TAIL VSS 20f
CWTMB TM_B VSS 10f

.ends eggref_pair
