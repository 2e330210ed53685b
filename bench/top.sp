* Eggref power-up from a 10 us supply ramp
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 pwl(0 0 10u {vdd})
ven EN_SOURCE 0 pwl(0 0 10u {vdd})
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k

* cells as in the top cell, with an ammeter in the bias cell's supply, which carries its two branches
xcore VREF X Y 0 eggref_core
xpair X Y TAIL D1 D2 TM VDD 0 eggref_pair
xamp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
xbias PBIAS NBIAS EN BIAS_VDD 0 eggref_bias
vbias VDD BIAS_VDD 0
xstartup PBIAS NBIAS PTAIL D2 VREF LATE X EN VDD 0 eggref_startup
cload VREF 0 10p

* a copy of a tail unit with the tail's bias, whose model VDSAT stands for the drawn tail's
xtailcopy TAIL_COPY PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
etailcopy TAIL_COPY 0 TAIL 0 1

* A copy of the kick at the start-up's KICK and PBIAS stands for the drawn kick, whose device the
* extraction renumbers. An ammeter in PBIAS would read the charging of the PBIAS gates instead.
xkickcopy KICK_COPY_DRAIN KICK_COPY_GATE 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ekickgate KICK_COPY_GATE 0 xstartup.KICK 0 1
ekickdrain KICK_COPY_DRAIN 0 PBIAS 0 1

.control
save v(VREF) v(VDD) i(vdd) v(TAIL) v(D1) v(D2) v(xpair.DRAIN_A) v(xpair.DRAIN_B) v(xstartup.KICK)
save i(vbias) @m.xtailcopy.msky130_fd_pr__pfet_01v8[vdsat] @m.xkickcopy.msky130_fd_pr__nfet_01v8[id]
tran 20n 200u uic
wrdata top.txt v(VREF) i(vdd) i(vbias) v(VDD) v(TAIL) v(D1) v(D2) @m.xtailcopy.msky130_fd_pr__pfet_01v8[vdsat] v(xpair.DRAIN_A) v(xpair.DRAIN_B) v(xstartup.KICK) @m.xkickcopy.msky130_fd_pr__nfet_01v8[id]
.endc
