* Eggref loop gain by double injection at VREF
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k

* cells as in the top cell, with VREF split into the amplifier side and the core side
xcore CORE_VREF X Y 0 eggref_core
xpair X Y TAIL D1 D2 TM VDD 0 eggref_pair
xamp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
xbias PBIAS NBIAS EN VDD 0 eggref_bias
xstartup PBIAS NBIAS PTAIL D2 VREF LATE X EN VDD 0 eggref_startup
cload VREF 0 10p
vinject VREF CORE_VREF dc 0 ac 1
iinject 0 CORE_VREF dc 0 ac 0
.nodeset v(VREF)=1.23 v(CORE_VREF)=1.23 v(X)=0.72 v(Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
save v(VREF) v(CORE_VREF) v(X) v(Y) v(D1) v(VDD) i(vinject) i(vdd)
op
echo vref_op = $&v(VREF)
set vdd_level = "$&v(VDD)"
ac dec 40 10 100meg
wrdata loop_voltage.txt v(VREF) v(CORE_VREF) i(vinject)
wrdata loop_y.txt v(Y) v(CORE_VREF)
wrdata loop_mirror.txt v(D1) v(X) v(Y)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 100meg
wrdata loop_current.txt v(VREF) v(CORE_VREF) i(vinject)

* the same loop in test mode
alter vtm dc = $vdd_level
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
op
echo vref_op_tm1 = $&v(VREF)
ac dec 40 10 100meg
wrdata loop_voltage_tm1.txt v(VREF) v(CORE_VREF) i(vinject)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 100meg
wrdata loop_current_tm1.txt v(VREF) v(CORE_VREF) i(vinject)
.endc
