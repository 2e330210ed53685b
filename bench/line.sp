* Eggref line regulation over the supply range
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 itl2=500
.include ../spice/eggref.spice

* supply and pins, EN tied to the supply
vdd VDD 0 {vdd}
ren EN VDD 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p
.nodeset v(VREF)=1.23 v(xdut.X)=0.72 v(xdut.Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
save v(VREF) v(VDD)
op
echo vref_op = $&v(VREF)
set supply = "$&v(VDD)"
* sweep out from the corner's supply each way so that each point starts from a started neighbour
dc vdd $supply 1.9 0.01
wrdata line_up.txt v(VREF)
dc vdd $supply 1.7 -0.01
wrdata line_down.txt v(VREF)
.endc
