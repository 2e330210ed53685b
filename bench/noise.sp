* Eggref output noise at VREF
.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.include ../spice/eggref.spice

* supply and pins
vdd VDD 0 dc {vdd} ac 1
ven EN_SOURCE 0 {vdd}
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 0
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p
.nodeset v(VREF)=1.23 v(xdut.X)=0.72 v(xdut.Y)=0.72

.control
* Let an operating point that Newton, gmin and source stepping miss fall back to a 200 us power-up,
* which the start-up finishes, rather than ngspice's 10 us, which can end in the zero-current state.
optran 1 1 1 100n 200u 0
op
echo vref_op = $&v(VREF)
noise v(VREF) vdd dec 10 0.1 1meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
* every device's contribution, named, for the shares by contributor
set wr_vecnames
set wr_singlescale
wrdata noise_devices.txt all
.endc
