* Eggref disabled: EN low with the supply up
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 pwl(0 0 10u {vdd})
ven EN_SOURCE 0 0
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p

.control
save v(VREF) i(vdd) v(VDD)
tran 50n 100u uic
wrdata off.txt v(VREF) i(vdd) v(VDD)
.endc
