* The cells of bench noise
* eggref_core, extracted by Magic
.subckt eggref_core VREF X Y VSS
X0 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 VSS VSS net_7_5_101 sky130_fd_pr__pnp_05v5_W3p40L3p40
X2 VSS VSS X sky130_fd_pr__pnp_05v5_W3p40L3p40
X3 VSS VSS net_7_5_101 sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 VREF net_4_9_83 VSS sky130_fd_pr__res_high_po w=2 l=10
X5 net_4_9_83 X VSS sky130_fd_pr__res_high_po w=2 l=10
X6 VREF net_12_7_89 VSS sky130_fd_pr__res_high_po w=2 l=10
X7 Y net_12_7_89 VSS sky130_fd_pr__res_high_po w=2 l=10
X8 Y net_30_9_83 VSS sky130_fd_pr__res_high_po w=2 l=10
X9 net_7_5_101 net_30_9_83 VSS sky130_fd_pr__res_high_po w=2 l=10
X10 VSS VSS VSS sky130_fd_pr__res_high_po w=2 l=10
X11 VSS VSS net_7_5_101 sky130_fd_pr__pnp_05v5_W3p40L3p40
C0 X VSS 12.5f
.ends eggref_core
* eggref_pair, extracted by Magic
.subckt eggref_pair X Y TAIL D1 D2 TM VDD VSS
X0 TAIL gate_a drain_a VDD sky130_fd_pr__pfet_01v8_lvt w=26.5 l=2.8
X1 drain_a gate_a TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=26.5 l=2.8
X2 TAIL TAIL TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=26.5 l=2.8
X3 drain_b gate_b TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=26.5 l=2.8
X4 gate_a tm_b Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X5 X tm_b gate_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X6 D1 tm_b drain_a VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X7 drain_b tm_b D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X8 tm_b TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends eggref_pair
* eggref_amp
.subckt eggref_amp TAIL D1 D2 VREF PBIAS NBIAS EN TM VDD VSS
XMLOAD1 MIRROR_1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=48 L=8
XMLOAD2 VSS D1 MIRROR_2 VSS sky130_fd_pr__nfet_01v8 W=48 L=8
XSM1_1N MIRROR_1 TM_B D1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XSM2_2N MIRROR_2 TM_B D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5
XMDRIVE1 VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=12
XMTAIL1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=100 L=4
XRZ D2 MILLER VSS sky130_fd_pr__res_high_po w=1 l=40
XCC MILLER VREF sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends eggref_amp
* eggref_startup
.subckt eggref_startup PBIAS NBIAS VREF X EN VDD VSS
XQSENSE VSS VSS SENSE sky130_fd_pr__pnp_05v5_W3p40L3p40
XMCX COMPARE_MIRROR X COMPARE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XMCM1 COMPARE_MIRROR COMPARE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4
.ends eggref_startup
