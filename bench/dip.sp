* Eggref recovery from supply dips at both TM levels
.include ../spice/eggref.spice

* supply: a 10 us ramp, then dips each followed by 120 us at the full supply
* dips of 10 us with 0.5 us edges to 1.6, 1.5, 1.4, 1.3, 1.2, 1.1 and 0.9 V, of 100 us to 1.4, 1.3 and 0.9 V,
* then slow edges: 100 us at 1.3 V with 5 us edges, and 10 us at 1.2 V with 20 us edges
.param tm_level=0
vdd VDD 0 pwl(0 0 10u {vdd}
+ 80u {vdd} 80.5u 1.6 90.5u 1.6 91u {vdd}
+ 211u {vdd} 211.5u 1.5 221.5u 1.5 222u {vdd}
+ 342u {vdd} 342.5u 1.4 352.5u 1.4 353u {vdd}
+ 473u {vdd} 473.5u 1.3 483.5u 1.3 484u {vdd}
+ 604u {vdd} 604.5u 1.2 614.5u 1.2 615u {vdd}
+ 735u {vdd} 735.5u 1.1 745.5u 1.1 746u {vdd}
+ 866u {vdd} 866.5u 0.9 876.5u 0.9 877u {vdd}
+ 997u {vdd} 997.5u 1.4 1097.5u 1.4 1098u {vdd}
+ 1218u {vdd} 1218.5u 1.3 1318.5u 1.3 1319u {vdd}
+ 1439u {vdd} 1439.5u 0.9 1539.5u 0.9 1540u {vdd}
+ 1660u {vdd} 1665u 1.3 1765u 1.3 1770u {vdd}
+ 1890u {vdd} 1910u 1.2 1920u 1.2 1940u {vdd})

* EN tied to the supply through its pin resistance
ren EN VDD 1k
vtm TM_SOURCE 0 {tm_level*vdd}
rtm TM TM_SOURCE 1k
xdut VDD 0 EN TM VREF eggref
cload VREF 0 10p

.control
foreach tm 0 1
  alterparam tm_level = $tm
  reset
  * saves are dropped by reset, so they are made again
  save v(VREF) v(VDD)
  tran 50n 2060u uic
  wrdata dip_$tm v(VREF) v(VDD)
  destroy all
end
.endc
