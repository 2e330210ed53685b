* Eggref bias current of one PBIAS unit, the bias cell with the start-up as its kick
.include ../spice/eggref_bias.spice
.include ../spice/eggref_startup.spice
.options reltol=1e-5 vntol=1e-9 abstol=1e-15

* ramp the supply and enable together
vdd VDD 0 pwl(0 0 10u {vdd})
xbias PBIAS NBIAS VDD VDD 0 eggref_bias

xstartup PBIAS NBIAS PTAIL D2 VREF LATE X VDD VDD 0 eggref_startup

* hold the core's X at a VBE, and leave the start-up's other outputs on high-value resistors
vx X 0 dc 0.7
rvref VREF 0 1g
rtail PTAIL 0 1g
rdrive D2 0 1g
rlate LATE 0 1g

* draw one PBIAS unit into the VREF level, as the amplifier's output source does
xunit OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vout OUT 0 dc 1.2

.control
save v(PBIAS) v(NBIAS) i(vout) i(vdd)
tran 50n 100u
let unit = i(vout) * 1e6
let supply = -i(vdd) * 1e6
meas tran unit_current_ua avg unit from=80u to=100u
meas tran unit_current_50us_ua find unit at=50u
meas tran supply_current_ua avg supply from=80u to=100u
meas tran pbias_v avg v(PBIAS) from=80u to=100u
meas tran nbias_v avg v(NBIAS) from=80u to=100u
.endc
.end
