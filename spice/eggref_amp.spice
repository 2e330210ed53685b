* Eggref error amplifier
.subckt eggref_amp TAIL D1 D2 VREF PBIAS NBIAS EN VDD VSS

* enable inverter
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin

* tail, six bias units
XMTAIL1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias unit, W/L=4 for low VDSAT at ss, L=4 for ro
XMTAIL2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias unit, W/L=4 for low VDSAT at ss, L=4 for ro
XMTAIL3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias unit, W/L=4 for low VDSAT at ss, L=4 for ro
XMTAIL4 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias unit, W/L=4 for low VDSAT at ss, L=4 for ro
XMTAIL5 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias unit, W/L=4 for low VDSAT at ss, L=4 for ro
XMTAIL6 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias unit, W/L=4 for low VDSAT at ss, L=4 for ro

* mirror load
* Each side is two L=10 devices in series, because the model stops at L=20.
XMLOAD1A D1 D1 LOAD1 VSS sky130_fd_pr__nfet_01v8 W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 800 um2 for 0.12 mV input-referred offset, low VGS at ff_hot
XMLOAD1B LOAD1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 800 um2 for 0.12 mV input-referred offset, low VGS at ff_hot
XMLOAD2A D2 D1 LOAD2 VSS sky130_fd_pr__nfet_01v8 W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the diode side
XMLOAD2B LOAD2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches the diode side

* second stage
XMDRIVE VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=4 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ W=36 sets D2 equal to D1 at 12 uA, for low systematic offset

* output source, 22 bias units
XMOUT1 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT2 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT3 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT4 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT5 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT6 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT7 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT8 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT9 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT10 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT11 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT12 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT13 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT14 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT15 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT16 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT17 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT18 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT19 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT20 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT21 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole
XMOUT22 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core 10 uA plus 12 uA for the output pole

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
