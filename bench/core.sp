* Eggref core balance point
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.include ../spice/eggref_core.spice

* VREF from a swept source through 10 ohm
vdrive DRIVE 0 dc 1.2
rdrive DRIVE VREF 10
xcore VREF X Y 0 eggref_core

* sweep from below the balance point up to the supply
.dc vdrive 0.9 {vdd} 0.2m
.meas dc balance_v find v(VREF) when v(X)=v(Y)
.meas dc branch_ua find par('-i(vdrive)*0.5e6') when v(X)=v(Y)
.end
