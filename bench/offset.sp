* Eggref test-mode offset estimate against the open-loop offset
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k

* cells as in the top cell, each amplifier input behind bench links
xcore VREF X Y 0 eggref_core
xpair X_AMP Y_AMP TAIL D1 D2 TM VDD 0 eggref_pair
xamp TAIL D1 D2 VREF PBIAS NBIAS EN VDD 0 eggref_amp
xbias PBIAS NBIAS EN VDD 0 eggref_bias
xstartup PBIAS NBIAS VREF X EN VDD 0 eggref_startup
cload VREF 0 10p

* input links: closed through 1 ohm, opened to the bench drivers by alter
rlinkx X X_LINK 1
rlinky Y Y_LINK 1
vshiftx X_LINK X_AMP dc 0
vshifty Y_LINK Y_AMP dc 0
vdrivex X_DRIVE 0 dc 0.72
vdrivey Y_DRIVE 0 dc 0.72
rdrivex X_DRIVE X_LINK 1e12
rdrivey Y_DRIVE Y_LINK 1e12
.nodeset v(VREF)=1.23 v(X)=0.72 v(Y)=0.72

.control
save v(VREF) v(X) v(Y) v(X_LINK) v(Y_LINK) v(X_DRIVE) v(VDD) i(vdd)
* results are kept in variables, because each analysis starts a new plot
foreach step 0 1
  let applied = 1m * $step
  set applied = "$&applied"

  * closed loop, TM low, the shift emulating a pair offset in the X line
  alter vshiftx dc = $applied
  alter vshifty dc = 0
  alter vtm dc = 0
  op
  set vref_tm0 = "$&v(VREF)"
  set x_tm0 = "$&v(X)"
  set y_tm0 = "$&v(Y)"
  set supply_tm0 = "$&i(vdd)"
  set vdd_level = "$&v(VDD)"

  * closed loop, TM high, the same device's shift now in the Y line
  alter vshiftx dc = 0
  alter vshifty dc = $applied
  alter vtm dc = $vdd_level
  op
  set vref_tm1 = "$&v(VREF)"

  * open loop at TM low, inputs driven about the closed-loop point
  alter vshiftx dc = $applied
  alter vshifty dc = 0
  alter vtm dc = 0
  alter rlinkx = 1e12
  alter rlinky = 1e12
  alter rdrivex = 1
  alter rdrivey = 1
  alter vdrivey dc = $y_tm0
  let low = $x_tm0 - 4m
  let high = $x_tm0 + 4m
  dc vdrivex $&low $&high 20u
  echo $vref_tm0 $vref_tm1 $x_tm0 $y_tm0 $supply_tm0 > offset_closed$step
  wrdata offset_open$step v(VREF) v(X_DRIVE) v(Y_LINK)

  * close the loop again for the next step
  alter rlinkx = 1
  alter rlinky = 1
  alter rdrivex = 1e12
  alter rdrivey = 1e12
end
.endc
