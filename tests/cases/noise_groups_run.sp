* run at tt, 1.8 V, 27 C
.include cells.spice
.subckt eggref VDD VSS EN TM VREF
Xcore VREF X Y VSS eggref_core
Xpair X Y TAIL D1 D2 TM VDD VSS eggref_pair
Xamp TAIL D1 D2 VREF PBIAS NBIAS EN TM VDD VSS eggref_amp
Xstartup PBIAS NBIAS VREF X EN VDD VSS eggref_startup
.ends eggref
vdd VDD 0 dc 1.8 ac 1
ren EN VDD 1k
xdut VDD 0 EN 0 VREF eggref
.control
noise v(VREF) vdd dec 10 0.1 1meg 1
.endc
.end
