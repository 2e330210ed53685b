* Eggref error amplifier
.subckt eggref_amp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD VSS

* enable inverter
XMENP EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMENN EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* test mode inverter
XMTMP TM_B TM VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTMN TM_B TM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail bias
* The tail has its own diode at W/L = 25 per uA, because the PBIAS units' VDSAT leaves the
* pair too little room at sf_cold. L = 2 keeps PTAIL small enough for the start-up kick to wake
* the first stage with the bias.
XMTAILFEED PTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NBIAS unit
XMTAILDIODEA PTAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAILDIODEB PTAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAILOFF PTAIL EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail off while disabled

* tail, six units of the diode
XMTAIL1A TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL1B TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL2A TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL2B TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL3A TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL3B TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL4A TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL4B TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL5A TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL5B TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL6A TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMTAIL6B TAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=2 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror load
* Devices are listed finger by finger as drawn, because the kit's models give a narrow finger its
* own current and mismatch rather than those of one device of the same total width.
* W/L = 6 keeps D1 low at fs_hot. L = 8 keeps D2's gate capacitance small enough for the Miller
* capacitor to turn the driver on as VREF rises; the mirror's offset reverses with TM, so its area
* counts only in the untrimmed spread.
XMLOAD1A MIRROR_1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLOAD1B MIRROR_1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLOAD2A MIRROR_2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMLOAD2B MIRROR_2 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* mirror drain swap
* TM low puts mirror device 1 on D1 and device 2 on D2, TM high the reverse, while the gate line
* stays on D1. Each column of pair and mirror then changes sides together, so the offset of the
* whole first stage reverses with TM. Sized as the pair's drain gates.
XSM1_1N MIRROR_1 TM_B D1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSM1_1P MIRROR_1 TM D1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSM2_2N MIRROR_2 TM_B D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSM2_2P MIRROR_2 TM D2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSM1_2N MIRROR_1 TM D2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSM1_2P MIRROR_1 TM_B D2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSM2_1N MIRROR_2 TM D1 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSM2_1P MIRROR_2 TM_B D1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage driver
* Four copies of a mirror device carry the 12 uA beyond the core at the mirror's current
* density, so D2 follows D1 over process and temperature.
XMDRIVE1A VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDRIVE1B VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDRIVE2A VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDRIVE2B VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDRIVE3A VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDRIVE3B VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDRIVE4A VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMDRIVE4B VREF D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* output source, early units
* 22 units carry the core's 10 uA and the driver's 12 uA. The 11 early units on PBIAS drive VREF
* from the start and give a little more than the core draws at every corner, so the driver
* conducts and the loop holds VREF before the other 11 join through the start-up's soft switch.
XMOUT1A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT1B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT2A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT2B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT3A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT3B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT4A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT4B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT5A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT5B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT6A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT6B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT7A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT7B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT8A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT8B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT9A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT9B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT10A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT10B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT11A VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT11B VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output source, late units
* The late units have their own gate line PLATE, a unit diode fed by one NBIAS unit as the tail's
* is, because their channel charge changes while they join and would otherwise pull PBIAS and the
* whole bias off its settled current.
XMLATEFEED PLATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one NBIAS unit
XMLATEDIODEA PLATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one PBIAS unit
XMLATEDIODEB PLATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLATEOFF PLATE EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ late units off while disabled
XMOUT12A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT12B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT13A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT13B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT14A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT14B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT15A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT15B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT16A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT16B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT17A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT17B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT18A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT18B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT19A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT19B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT20A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT20B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT21A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT21B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT22A LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOUT22B LATE PLATE VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller compensation
XRZ D2 MILLER VSS sky130_fd_pr__res_high_po w=1 l=40 $ about 13 kohm, zero into the left half plane
XCC MILLER VREF sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF

* disable pull-down
XMOFF VREF EN_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges 10 pF in microseconds

* driver floor
* A copy of one driver finger sinks against three quarters of a bias unit. Once the driver falls
* below half its regulated current, as when a supply dip saturates the loop, the shortfall flows in
* the diode and returns to D2 sixteen times larger, so the driver still conducts when the supply
* comes back with the output source. In regulation the copy can carry twice the reference, holds
* FLOOR_SENSE near VSS, and only leakage reaches D2. The floor has no switching stage, because a
* switch's idle node left the DC benches to leakage. A stronger reference keeps the core from the
* sense's threshold before the late units join (doc/failures.md).
XMREPLICA FLOOR_SENSE D2 VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ one driver finger
XMFLOORREF FLOOR_SENSE PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three quarters of a bias unit
XMFLOORDIODE FLOOR_SENSE FLOOR_SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NBIAS unit
* four NBIAS units, then four of the PMOS diode, for a gain of sixteen
XMFLOORMIRROR1 FLOOR_PULL FLOOR_SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFLOORMIRROR2 FLOOR_PULL FLOOR_SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFLOORMIRROR3 FLOOR_PULL FLOOR_SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFLOORMIRROR4 FLOOR_PULL FLOOR_SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFLOORPDIODE FLOOR_PULL FLOOR_PULL VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFLOOROUT1 D2 FLOOR_PULL VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFLOOROUT2 D2 FLOOR_PULL VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFLOOROUT3 D2 FLOOR_PULL VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFLOOROUT4 D2 FLOOR_PULL VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends eggref_amp
