* Eggref bandgap reference
.include eggref_core.spice
.include eggref_pair.spice
.include eggref_amp.spice
.include eggref_bias.spice
.include eggref_startup.spice

.subckt eggref VDD VSS EN TM VREF
Xcore VREF X Y VSS eggref_core
Xpair X Y TAIL D1 D2 TM VDD VSS eggref_pair
Xamp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD VSS eggref_amp
Xbias PBIAS NBIAS EN VDD VSS eggref_bias
Xstartup PBIAS NBIAS PTAIL D2 VREF LATE X EN VDD VSS eggref_startup
.ends eggref
