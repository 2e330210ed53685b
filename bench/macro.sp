* Eggref macro VREF after a 10 us supply ramp
.include ../spice/eggref.spice

* supply, EN rising with it and TM held low, each pin through 1 kohm
vdd VDD 0 pwl(0 0 10u {vdd})
ven EN_SOURCE 0 pwl(0 0 10u {vdd})
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 pwl(0 0 10u 0)
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p

* VREF at the end of the run
.save v(VREF)
.tran 20n 200u uic
.meas tran vref find v(VREF) at=200u
.end
