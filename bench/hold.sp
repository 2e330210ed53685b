* Eggref start-up from the zero-current state, both TM levels and offset signs
.include ../spice/eggref.spice

* supply and pins
.param tm_level=0 shift=0
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 {tm_level*vdd}
rtm TM TM_SOURCE 1k

* cells as in the top cell, a bench source in series with X, an ammeter in the start-up's X pin
xcore VREF X Y 0 eggref_core
vshift X X_AMP {shift}
xpair X_AMP Y TAIL D1 D2 TM VDD 0 eggref_pair
xamp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
xbias PBIAS NBIAS EN VDD 0 eggref_bias
xstartup PBIAS NBIAS PTAIL D2 VREF LATE X_STARTUP EN VDD 0 eggref_startup
vstartx X_STARTUP X 0
cload VREF 0 10p

* The operating point is held with VREF at zero and the output driver on, then released at the start.
.ic v(VREF)=0 v(X)=0 v(Y)=0 v(D2)={vdd}

.control
foreach tm 0 1
  foreach polarity 1 2
    alterparam tm_level = $tm
    if $polarity = 1
      alterparam shift = 2.5m
    else
      alterparam shift = -2.5m
    end
    reset
    * saves are dropped by reset, so they are made again
    save v(VREF) i(vdd) i(vstartx)
    tran 50n 150u
    wrdata hold_$tm$polarity v(VREF) i(vdd) i(vstartx)
    destroy all
  end
end
.endc
