* Eggref input pair offset in front of the amplifier, both TM states
.include ../spice/eggref_pair.spice
.include ../spice/eggref_amp.spice
.include ../spice/eggref_bias.spice
.include ../spice/eggref_core.spice
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* supply and static pins
vdd VDD 0 {vdd}
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k

* pair, its next stage, and the core as the VREF load
xpair X Y TAIL D1 D2 TM VDD 0 eggref_pair
xamp TAIL D1 D2 VREF VREF PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
xbias PBIAS NBIAS EN VDD 0 eggref_bias
xcore VREF X_CORE Y_CORE 0 eggref_core
cload VREF 0 10p

* inputs: linked to the core for the closed loop, driven through 1 kohm for the open loop
rlinkx X_CORE X 1
rlinky Y_CORE Y 1
vdrivex X_DRIVE 0 dc 0.72
vdrivey Y_DRIVE 0 dc 0.72
rdrivex X_DRIVE X 1e12
rdrivey Y_DRIVE Y 1e12
.nodeset v(VREF)=1.23 v(X)=0.72 v(Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
save v(VREF) v(X) v(Y) v(VDD) i(vdd)

* close the loop at TM low
op
set vdd_level = "$&v(VDD)"
set vref_tm0 = "$&v(VREF)"
set x_tm0 = "$&v(X)"
set y_tm0 = "$&v(Y)"
echo vref_closed_tm0 = $vref_tm0
let offset_closed_tm0_mv = (v(X) - v(Y)) * 1000
print offset_closed_tm0_mv

* open it and sweep X about the closed-loop point
alter rlinkx = 1e12
alter rlinky = 1e12
alter rdrivex = 1k
alter rdrivey = 1k
alter vdrivey dc = $y_tm0
let low = $x_tm0 - 0.2m
let high = $x_tm0 + 0.2m
dc vdrivex $&low $&high 0.5u
let slope = deriv(v(VREF))
meas dc x_cross_tm0 when v(VREF)=$vref_tm0
meas dc slope_tm0 find slope when v(VREF)=$vref_tm0
let offset_tm0_mv = (x_cross_tm0 - v(Y)[0]) * 1000
let open_loop_gain_tm0_db = 20 * log10(abs(slope_tm0))
print offset_tm0_mv open_loop_gain_tm0_db

* close the loop again at TM high
alter rlinkx = 1
alter rlinky = 1
alter rdrivex = 1e12
alter rdrivey = 1e12
alter vtm dc = $vdd_level
op
set vref_tm1 = "$&v(VREF)"
set x_tm1 = "$&v(X)"
set y_tm1 = "$&v(Y)"
echo vref_closed_tm1 = $vref_tm1
let offset_closed_tm1_mv = (v(X) - v(Y)) * 1000
print offset_closed_tm1_mv

* open it and sweep X about the closed-loop point
alter rlinkx = 1e12
alter rlinky = 1e12
alter rdrivex = 1k
alter rdrivey = 1k
alter vdrivey dc = $y_tm1
let low = $x_tm1 - 0.2m
let high = $x_tm1 + 0.2m
dc vdrivex $&low $&high 0.5u
let slope = deriv(v(VREF))
meas dc x_cross_tm1 when v(VREF)=$vref_tm1
meas dc slope_tm1 find slope when v(VREF)=$vref_tm1
let offset_tm1_mv = (x_cross_tm1 - v(Y)[0]) * 1000
let open_loop_gain_tm1_db = 20 * log10(abs(slope_tm1))
print offset_tm1_mv open_loop_gain_tm1_db
.endc
