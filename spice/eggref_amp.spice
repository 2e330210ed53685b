* Eggref error amplifier
.subckt eggref_amp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN VDD VSS

* enable inverter
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail bias
* The tail has its own diode at W/L = 25 per uA, because the PBIAS units' VDSAT leaves the
* pair too little room at sf_cold. L = 2 keeps PTAIL small enough for the start-up kick to wake
* the first stage with the bias.
XMTAILFEED PTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NBIAS unit
XMTAILDIODE PTAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTAILOFF PTAIL EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail off while disabled

* tail, six units of the diode
XMTAIL1 TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTAIL2 TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTAIL3 TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTAIL4 TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTAIL5 TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTAIL6 TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* mirror load
* W/L = 6 keeps D1 low at fs_hot, and 864 um2 a side keeps its offset near 0.15 mV at the input.
XMLOAD1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=12 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMLOAD2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=12 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58

* second stage driver
* Four copies of a mirror device carry the 12 uA beyond the core at the mirror's current
* density, so D2 follows D1 over process and temperature.
XMDRIVE1 VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=12 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMDRIVE2 VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=12 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMDRIVE3 VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=12 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMDRIVE4 VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=12 nf=1 ad=20.88 as=20.88 pd=144.58 ps=144.58

* output source, early units
* 22 units carry the core's 10 uA and the driver's 12 uA. The 11 early units on PBIAS drive VREF
* from the start and give a little more than the core draws at every corner, so the driver
* conducts and the loop holds VREF before the other 11 join through the start-up's soft switch.
XMOUT1 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT2 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT3 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT4 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT5 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT6 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT7 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT8 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT9 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT10 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT11 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output source, late units
* The late units have their own gate line PLATE, a unit diode fed by one NBIAS unit as the tail's
* is, because their channel charge changes while they join and would otherwise pull PBIAS and the
* whole bias off its settled current.
XMLATEFEED PLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NBIAS unit
XMLATEDIODE PLATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one PBIAS unit
XMLATEOFF PLATE EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ late units off while disabled
XMOUT12 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT13 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT14 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT15 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT16 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT17 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT18 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT19 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT20 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT21 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOUT22 LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Miller compensation
XRZ D2 MILLER VSS sky130_fd_pr__res_high_po w=1 l=40 $ about 13 kohm, zero into the left half plane
XCC MILLER VREF sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF

* disable pull-down
XMOFF VREF EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges 10 pF in microseconds

.ends eggref_amp
