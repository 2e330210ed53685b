* Eggref VREF of one mismatch sample
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=500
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
save v(VREF) v(xdut.X) i(vdd)
* power up rather than trust an operating point, which can land on the zero-current state
tran 50n 100u uic
wrdata mismatch.txt v(VREF) v(xdut.X) i(vdd)
.endc
