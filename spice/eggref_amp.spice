* Eggref error amplifier
.subckt eggref_amp TAIL D1 D2 VREF PBIAS NBIAS EN VDD VSS

* enable inverter
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin

* tail, six bias units
XMTAIL1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit, W/L=4 for low VDSAT at ss
XMTAIL2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit, W/L=4 for low VDSAT at ss
XMTAIL3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit, W/L=4 for low VDSAT at ss
XMTAIL4 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit, W/L=4 for low VDSAT at ss
XMTAIL5 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit, W/L=4 for low VDSAT at ss
XMTAIL6 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ bias unit, W/L=4 for low VDSAT at ss

* mirror load
* Each side is two L=10 devices in series, because the model stops at L=20.
XMLOAD1A D1 D1 LOAD1 VSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2 for 0.15 mV input-referred offset
XMLOAD1B LOAD1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2 for 0.15 mV input-referred offset
XMLOAD2A D2 D1 LOAD2 VSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the diode side
XMLOAD2B LOAD2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches the diode side

* second stage
XMDRIVE VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ VGS near the mirror's at 12 uA

* output source, 22 bias units
XMOUT1 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT2 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT3 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT4 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT5 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT6 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT7 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT8 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT9 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT10 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT11 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT12 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT13 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT14 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT15 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT16 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT17 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT18 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT19 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT20 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT21 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole
XMOUT22 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ core 10 uA plus 12 uA for the output pole

* Miller compensation
XRZ D2 MILLER VSS sky130_fd_pr__res_high_po w=1 l=40 $ about 13 kohm, zero into the left half plane
XCC MILLER VREF sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF for 0.25 MHz crossover

* disable pull-down
XMOFF VREF EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges 10 pF in microseconds

* estimated wiring
CWD1 D1 VSS 30f
CWD2 D2 VSS 30f
CWTAIL TAIL VSS 15f
CWVREF VREF VSS 40f
CWMILLER MILLER VSS 10f
CWENB EN_B VSS 5f

.ends eggref_amp
