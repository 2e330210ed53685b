* Eggref VREF after power-up from a 10 us supply ramp
.include ../spice/eggref.spice

* supply, EN rising with it and TM held low, each pin through 1 kohm
vdd VDD 0 pwl(0 0 10u {vdd})
ven EN_SOURCE 0 pwl(0 0 10u {vdd})
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p

* Only the settled VREF is read, and a sample that stops in the start-up's waiting state stays there,
* so the run takes 50 ns steps and ends at 150 us.
.save v(VREF)
.tran 50n 150u uic
.meas tran vref find v(VREF) at=150u
.end
