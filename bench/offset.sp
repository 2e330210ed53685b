* Eggref test-mode offset estimate against the open-loop offset
* KLU, because the default solver fell back to gmin stepping at every sweep point and
* once settled on a false point
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 klu itl1=500 itl2=500
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k

* cells as in the top cell, each amplifier input behind bench links
xcore VREF X Y 0 eggref_core
xpair X_LINK Y_LINK TAIL D1 D2 TM VDD 0 eggref_pair
* The late units are tied to VREF as the start-up's soft switch leaves them once started, because
* an open-loop sweep drives VREF far enough from its target to turn them off and back on.
xamp TAIL D1 D2 VREF VREF PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
xbias PBIAS NBIAS EN BIAS_VDD 0 eggref_bias
vbias VDD BIAS_VDD 0
xstartup PBIAS NBIAS PTAIL D2 VREF VREF X EN VDD 0 eggref_startup
cload VREF 0 10p

* input links: closed through 1 ohm, opened to the bench drivers by alter
rlinkx X X_LINK 1
rlinky Y Y_LINK 1
vdrivex X_DRIVE 0 dc 0.72
vdrivey Y_DRIVE 0 dc 0.72
rdrivex X_DRIVE X_LINK 1e12
rdrivey Y_DRIVE Y_LINK 1e12
.nodeset v(VREF)=1.23 v(X)=0.72 v(Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
* closed-loop reads printed to twelve digits, since echo keeps only six
set numdgt=12
save v(VREF) v(X) v(Y) v(X_DRIVE) v(Y_LINK) v(VDD) i(vdd) i(vbias)

* closed loop, TM low
op
let vref_tm0 = v(VREF)
let x_tm0 = v(X)
let y_tm0 = v(Y)
let supply_tm0 = i(vdd)
let bias_tm0 = i(vbias)
print vref_tm0 x_tm0 y_tm0 supply_tm0 bias_tm0 > offset_closed.txt
set vdd_level = "$&v(VDD)"
set x_center = "$&v(X)"
set y_center = "$&v(Y)"

* closed loop, TM high
alter vtm dc = $vdd_level
op
let vref_tm1 = v(VREF)
print vref_tm1 >> offset_closed.txt

* open loop at TM low, inputs driven about the closed-loop point
alter vtm dc = 0
alter rlinkx = 1e12
alter rlinky = 1e12
alter rdrivex = 1
alter rdrivey = 1
alter vdrivey dc = $y_center
* Keep the window within 0.2 mV, so that VREF stays above 1 V: near 0.8 V the start-up
* comparator trips and the DC solution can jump to its other state.
let low = $x_center - 0.2m
let high = $x_center + 0.2m
dc vdrivex $&low $&high 20u
wrdata offset_open.txt v(VREF) v(X_DRIVE) v(Y_LINK) i(vbias)
.endc
