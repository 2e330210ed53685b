* Eggref VREF over temperature
* Allow 500 Newton steps a point, because the start-up's ramp and preset nodes are fed by current
* sources and a point that falls back to gmin stepping can land in another state.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=500
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p
.nodeset v(VREF)=1.23 v(xdut.X)=0.72 v(xdut.Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
save v(VREF) i(vdd)
* sweep out from 27 C each way so that each point starts from a started neighbour
dc temp 27 125 1
wrdata temp_hot.txt v(VREF) i(vdd)
dc temp 27 -40 -1
wrdata temp_cold.txt v(VREF) i(vdd)
.endc
