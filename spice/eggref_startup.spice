* Eggref start-up
.subckt eggref_startup PBIAS NBIAS PTAIL D2 VREF LATE X EN VDD VSS

* enable inverter
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pin

* bias kick
* KICK rests high while NBIAS carries no current, so MKICK pulls PBIAS down until the bias conducts.
* The pull-up is five W=1 L=10 devices in series (one long device stops ngspice at ss, -40 C),
* and four sense units sink about six times its current at ss_cold and 1.9 V.
XMPULL1 PULL1 EN_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL2 PULL2 EN_B PULL1 VDD sky130_fd_pr__pfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL3 PULL3 EN_B PULL2 VDD sky130_fd_pr__pfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL4 PULL4 EN_B PULL3 VDD sky130_fd_pr__pfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL5 KICK EN_B PULL4 VDD sky130_fd_pr__pfet_01v8 W=1 L=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSENSE1 KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSENSE2 KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSENSE3 KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSENSE4 KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKOFF KICK EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no kick while disabled
* The kicks are long so that PBIAS does not overshoot far below its final level.
XMKICK PBIAS KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTAILKICK PTAIL KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver preset
* D2 is pulled high while the kick runs, so the loop meets VREF with its driver conducting and
* D2 falls into regulation from above instead of winding up low under a rising VREF.
XMKICKINVP KICK_B KICK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKICKINVN KICK_B KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRESET D2 KICK_B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges D2's 30 pF in under a microsecond

* core current sense
* QSENSE is a Q1 unit at one bias unit, so X passes SENSE once Q1 carries more than 1 uA.
XQSENSE VSS VSS SENSE sky130_fd_pr__pnp_05v5_W3p40L3p40 $ same unit as Q1
XMSENSEREF SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one bias unit, 1 uA threshold

* comparator
XMCTAIL COMPARE_TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one bias unit
XMCX COMPARE_MIRROR X COMPARE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small load on X
XMCS COMPARE_OUT SENSE COMPARE_TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MCX
XMCM1 COMPARE_MIRROR COMPARE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for a few mV of offset
XMCM2 COMPARE_OUT COMPARE_MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MCM1
XMCOFF COMPARE_OUT EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ defined level while disabled

* comparator default
* A sink near a quarter of the tail reads "not started" when a brown-out starves the comparator,
* and raises the threshold to about twice the sense current.
XMCPULL1 COMPARE_OUT NBIAS PULL_DOWN1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPULL2 PULL_DOWN1 NBIAS PULL_DOWN2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPULL3 PULL_DOWN2 NBIAS PULL_DOWN3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCPULL4 PULL_DOWN3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* push control
XMINV1P PUSH_B COMPARE_OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off while the comparator output is high
XMINV1N PUSH_B COMPARE_OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMINV2P PUSH PUSH_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static
XMINV2N PUSH PUSH_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static

* core push
* Two bias units in series give about 0.5 uA, so the push alone cannot trip the sense.
XMPUSH1 PUSH_MID PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias unit
XMPUSH2 PUSH_SOURCE PBIAS PUSH_MID VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ bias unit in series, half current
XMSWITCH X PUSH PUSH_SOURCE VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=2 for leakage into X under 1 nA

* soft switch of the late output units
* RAMP is held at VDD until core current is sensed, then four NBIAS units in series pull it down.
* The ramp capacitor is a PMOS like the switch, so it is small until RAMP nears the switch's
* threshold and large while the switch turns on, which spreads the late 11 uA over about 10 us.
XMLATE VREF RAMP LATE VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.25 V drop at sf_cold
XMRESET RAMP PUSH VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ re-arms while the push runs
XMRAMP1 RAMP NBIAS RAMP1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAMP2 RAMP1 NBIAS RAMP2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAMP3 RAMP2 NBIAS RAMP3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAMP4 RAMP3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAMPCAP VDD RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=64 L=15 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ about 8 pF in inversion

* estimated wiring
CWKICK KICK VSS 5f
CWSENSE SENSE VSS 10f
CWOUT COMPARE_OUT VSS 5f
CWPUSH PUSH VSS 5f
CWPUSHSOURCE PUSH_SOURCE VSS 5f
CWRAMP RAMP VSS 5f
CWKICKB KICK_B VSS 5f

.ends eggref_startup
