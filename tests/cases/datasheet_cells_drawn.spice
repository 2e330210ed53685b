* The cells of bench top
* eggref_core, extracted by Magic
.subckt eggref_core VREF X Y VSS
.ends
* eggref_pair, extracted by Magic
.subckt eggref_pair X Y TAIL D1 D2 TM VDD VSS
.ends
* eggref_bias, extracted by Magic
.subckt eggref_bias PBIAS NBIAS EN VDD VSS
.ends
* eggref_amp, extracted by Magic
.subckt eggref_amp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN VDD VSS
.ends
* eggref_startup, extracted by Magic
.subckt eggref_startup PBIAS NBIAS PTAIL D2 VREF LATE X EN VDD VSS
.ends
