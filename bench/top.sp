* Eggref power-up from a 10 us supply ramp
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 pwl(0 0 10u {vdd})
ven EN_SOURCE 0 pwl(0 0 10u {vdd})
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p

.control
save v(VREF) v(VDD) i(vdd) v(xdut.TAIL) v(xdut.D1) v(xdut.D2) v(xdut.xpair.DRAIN_A) v(xdut.xpair.DRAIN_B) v(xdut.xstartup.KICK)
save @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xamp.xmtail1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xstartup.xmkick.msky130_fd_pr__nfet_01v8[id]
tran 20n 200u uic
wrdata top.txt v(VREF) i(vdd) @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] v(VDD) v(xdut.TAIL) v(xdut.D1) v(xdut.D2) @m.xdut.xamp.xmtail1.msky130_fd_pr__pfet_01v8[vdsat] v(xdut.xpair.DRAIN_A) v(xdut.xpair.DRAIN_B) v(xdut.xstartup.KICK) @m.xdut.xstartup.xmkick.msky130_fd_pr__nfet_01v8[id]
.endc
