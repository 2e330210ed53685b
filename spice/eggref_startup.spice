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
* D2 is pulled high while the kick runs and released over several microseconds, so VREF rises
* only as fast as the driver lets go and the loop meets it with the driver still conducting,
* instead of with D2 wound down under a rising VREF. PRESET_G is charged by four bias units in
* series into a PMOS capacitor, which is large only while the preset conducts.
XMPRESETON PRESET_G KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRESET D2 PRESET_G VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFADE1 FADE1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFADE2 FADE2 PBIAS FADE1 VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFADE3 FADE3 PBIAS FADE2 VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFADE4 PRESET_G PBIAS FADE3 VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFADECAP VDD PRESET_G VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ about 6 pF in inversion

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

* push control
* COMPARE_OUT rises only to the comparator's tail, one LVT source-gate voltage above SENSE (near
* 0.85 V at 125 C), so it drives a common-source stage against a small PBIAS load, not an inverter,
* whose PMOS would fight the NMOS at 1.9 V. The stage trips near the NMOS threshold at every corner
* and PUSH_B swings from rail to rail.
XMLEVELLOAD PUSH_B PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=4 for a trip near the NMOS threshold
XMLEVEL PUSH_B COMPARE_OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sinks many times the load once COMPARE_OUT is high
XMLEVELOFF PUSH_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ push armed and ramp held while disabled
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
* threshold and large while the switch turns on, which spreads the late 11 uA over about 15 us.
XMLATE VREF RAMP LATE VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 0.25 V drop at sf_cold
XMRESET RAMP PUSH VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ re-arms while the push runs
XMRAMP1 RAMP NBIAS RAMP1 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAMP2 RAMP1 NBIAS RAMP2 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAMP3 RAMP2 NBIAS RAMP3 VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAMP4 RAMP3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRAMPCAP VDD RAMP VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about 10 pF in inversion

.ends eggref_startup
