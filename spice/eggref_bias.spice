* Eggref beta-multiplier bias
.subckt eggref_bias PBIAS NBIAS EN VDD VSS

* enable buffer
XMENP DISABLE EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 to keep leakage low at ff 125 C
XMENN DISABLE EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=1 to keep leakage low at ff 125 C
XMBUFP ENABLE DISABLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives one clamp gate
XMBUFN ENABLE DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, drives one clamp gate

* PMOS mirror
* Each device is two W=8 fingers, as drawn and as every PBIAS unit is, because a narrow finger
* carries more current for its width in the kit's models than one W=16 device.
XMP1A PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ consumer unit, so PBIAS sets 1 uA per unit
XMP1B PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2A NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ consumer unit, 1:1 with XMP1
XMP2B NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS pair
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ consumer unit, so NBIAS sets 1 uA per unit
* K = 4, four units in parallel
XMN2_1 PBIAS NBIAS WIDE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_2 PBIAS NBIAS WIDE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_3 PBIAS NBIAS WIDE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_4 PBIAS NBIAS WIDE_SOURCE VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration resistor
* four equal legs, about 66 kohm in all
XR1 WIDE_SOURCE RES_1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.5
XR2 RES_1 RES_2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.5
XR3 RES_2 RES_3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.5
XR4 RES_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15.5

* disable clamps
XMPCLAMP PBIAS ENABLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds PBIAS within 25 mV of VDD against a 1 uA start-up pull-down
XMNCLAMP NBIAS DISABLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, NBIAS carries no current when off

.ends eggref_bias
