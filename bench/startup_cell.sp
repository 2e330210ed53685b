* Eggref start-up release once the core current is sensed
.include ../spice/eggref_bias.spice
.include ../spice/eggref_core.spice
.include ../spice/eggref_startup.spice
* Gear integration, because trapezoidal integration leaves an error current of a few nA in the
* ammeters through the extracted wiring capacitance once every node has settled.
.options reltol=1e-5 vntol=1e-9 abstol=1e-15 method=gear

* ramp the supply and enable together
vdd VDD 0 pwl(0 0 10u {vdd})
xbias PBIAS NBIAS VDD VDD 0 eggref_bias

* start-up with an ammeter in each pin that it pushes or kicks
xstartup PBIAS_KICK NBIAS PTAIL_KICK D2 VREF LATE X_PUSH VDD VDD 0 eggref_startup
vkick PBIAS PBIAS_KICK 0
vtailkick PTAIL PTAIL_KICK 0
vpush X_PUSH X 0

* The core's VREF is held at zero, so only the push feeds Q1, and stepped to 1.2 V at 60 us,
* where the core carries its started current.
vref VREF 0 pwl(0 0 60u 0 62u 1.2)
xcore VREF X Y 0 eggref_core

* the amplifier's tail diode with its feed, and high-value loads elsewhere
xtaildiode PTAIL PTAIL VDD VDD sky130_fd_pr__pfet_01v8 W=50 L=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xtailfeed PTAIL NBIAS 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rdrive D2 0 1g
rlate LATE 0 1g

.control
save v(X) v(PBIAS) v(xstartup.PUSH_B) i(vkick) i(vtailkick) i(vpush)
tran 50n 160u
let push = i(vpush) * 1e6
let kick = (abs(i(vkick)) + abs(i(vtailkick))) * 1e9
let left = abs(i(vpush)) * 1e9
meas tran push_on_ua avg push from=50u to=60u
meas tran x_low_v avg v(X) from=50u to=60u
meas tran x_started_v avg v(X) from=150u to=160u
meas tran x_current_na avg left from=150u to=160u
meas tran kick_current_na avg kick from=150u to=160u
meas tran push_b_pushing_v avg v(xstartup.PUSH_B) from=50u to=60u
meas tran push_b_started_v avg v(xstartup.PUSH_B) from=150u to=160u
let released_current_na = x_current_na
if kick_current_na > x_current_na
  let released_current_na = kick_current_na
end
print released_current_na
.endc
.end
