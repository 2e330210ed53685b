* Eggref start-up cases at both TM levels and both offset signs
.include ../spice/eggref.spice

* supply, enable and TM follow the case parameters
.param case_step=1u case_end=250u tm_level=0 shift=0
.param s1=1u  s2=2u  s3=3u  s4=4u  s5=5u
.param k1=1 k2=1 k3=1 k4=1 k5=1 c3=0 c4=0
.param e1=30u e2=30.1u e3=31u e4=32u e5=33u
.param f1=0 f2=1 f3=1 f4=1 f5=1 d3=0 d4=0
vdd VDD 0 pwl(0 0 {s1} {k1*vdd} {s2} {k2*vdd} {s3} {k3*vdd+c3} {s4} {k4*vdd+c4} {s5} {k5*vdd})
ven EN_SOURCE 0 pwl(0 0 {e1} {f1*vdd} {e2} {f2*vdd} {e3} {f3*vdd+d3} {e4} {f4*vdd+d4} {e5} {f5*vdd})
ren EN EN_SOURCE 1k
vtm TM_SOURCE 0 {tm_level*vdd}
rtm TM TM_SOURCE 1k

* cells as in the top cell, a bench source in series with X, an ammeter in the start-up's X pin
xcore VREF X Y 0 eggref_core
vshift X X_AMP {shift}
xpair X_AMP Y TAIL D1 D2 TM VDD 0 eggref_pair
xamp TAIL D1 D2 VREF LATE PTAIL PBIAS NBIAS EN TM VDD 0 eggref_amp
xbias PBIAS NBIAS EN VDD 0 eggref_bias
xstartup PBIAS NBIAS PTAIL D2 VREF LATE X_STARTUP EN VDD 0 eggref_startup
vstartx X_STARTUP X 0
cload VREF 0 10p

.control
* alterparam sets only the first parameter of a line, so each case changes s1 and e1 alone and runs
* with the supply up within 8 us and EN rising after it
* case 1: EN steps up at 30 us
* case 2: EN rises from 31 to 34 us
* case 3: EN ramps up from 10 to 30 us
* polarity 1 puts +2.5 mV on X at the amplifier, polarity 2 puts -2.5 mV
foreach scenario 1 2 3
  foreach tm 0 1
    foreach polarity 1 2
      if $scenario = 1
        alterparam s1=1u s2=2u s3=3u s4=4u s5=5u k1=1 k2=1 k3=1 k4=1 k5=1 c3=0 c4=0
        alterparam e1=30u e2=30.1u e3=31u e4=32u e5=33u f1=0 f2=1 f3=1 f4=1 f5=1 d3=0 d4=0
        set stop = 250u
      end
      if $scenario = 2
        alterparam s1=1m s2=1.001m s3=1.002m s4=1.003m s5=1.004m k1=1 k2=1 k3=1 k4=1 k5=1 c3=0 c4=0
        alterparam e1=1m e2=1.001m e3=1.002m e4=1.003m e5=1.004m f1=1 f2=1 f3=1 f4=1 f5=1 d3=0 d4=0
        set stop = 1.25m
      end
      if $scenario = 3
        alterparam s1=10u s2=100u s3=101u s4=120u s5=121u k1=1 k2=1 k3=0 k4=0 k5=1 c3=0.9 c4=0.9
        alterparam e1=10u e2=100u e3=101u e4=120u e5=121u f1=1 f2=1 f3=0 f4=0 f5=1 d3=0.9 d4=0.9
        set stop = 350u
      end
      alterparam tm_level = $tm
      if $polarity = 1
        alterparam shift = 2.5m
      else
        alterparam shift = -2.5m
      end
      reset
      * saves are dropped by reset, so they are made again
      save v(VREF) i(vdd) i(vstartx)
      tran 50n $stop uic
      wrdata startup_$scenario$tm$polarity v(VREF) i(vdd) i(vstartx)
      destroy all
    end
  end
end
.endc
