* Eggref start-up from EN with the supply steady
.include ../spice/eggref.spice

* supply and pins, EN rising from 5 us to 5.1 us
vdd VDD 0 {vdd}
ven EN_SOURCE 0 pwl(0 0 5u 0 5.1u {vdd})
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p

.control
save v(VREF) i(vdd)
tran 20n 160u
wrdata enable.txt v(VREF) i(vdd)
.endc
