* The cells of bench top
* eggref_core, extracted by Magic
.subckt eggref_core VREF X Y VSS
.ends
* eggref_pair, extracted by Magic
.subckt eggref_pair X Y TAIL D1 D2 TM VDD VSS
.ends
* eggref_amp
.subckt eggref_amp TAIL D1 D2 VREF PBIAS NBIAS EN VDD VSS
.ends
