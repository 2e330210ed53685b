* Eggref supply rejection with the loop gain beside it
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 dc {vdd} ac 1
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k

* cells as in the top cell, with VREF split for the loop gain
xcore CORE_VREF X Y 0 eggref_core
xpair X Y TAIL D1 D2 TM VDD 0 eggref_pair
xamp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
xbias PBIAS NBIAS EN VDD 0 eggref_bias
xstartup PBIAS NBIAS PTAIL D2 VREF LATE X EN VDD 0 eggref_startup
cload VREF 0 10p
vinject VREF CORE_VREF dc 0 ac 0
iinject 0 CORE_VREF dc 0 ac 0
.nodeset v(VREF)=1.23 v(CORE_VREF)=1.23 v(X)=0.72 v(Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
save v(VREF) v(CORE_VREF) v(VDD) i(vinject) i(vdd)
op
echo vref_op = $&v(VREF)
ac dec 10 10 10meg
wrdata psrr_sweep.txt v(VREF) v(VDD)
* loop gain at 1 kHz, supply quiet
alter @vdd[acmag] = 0
alter @vinject[acmag] = 1
ac lin 1 1k 1k
wrdata psrr_voltage.txt v(VREF) v(CORE_VREF) i(vinject)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac lin 1 1k 1k
wrdata psrr_current.txt v(VREF) v(CORE_VREF) i(vinject)
.endc
