* A 20 uA pulse, linear both ways (5 ns rise, 50 ns fall), into each replica's top node and then
* out of it, channel 1 first, one every 2 us from 1 us. The sensor is a bare current without its
* own capacitance, which would take part of the edge and lower the input node's swing
.param peak=20u rise=5n fall=50n first=1u gap=2u
.csparam peak={peak}
.csparam first={first}
.csparam gap={gap}
.param t1={first} t2={first+2*gap} t3={first+4*gap} t4={first+6*gap}
IP1 0 T1 pwl(0 0 {t1} 0 {t1+rise} {peak} {t1+rise+fall} 0
+ {t1+gap} 0 {t1+gap+rise} {-peak} {t1+gap+rise+fall} 0)
IP2 0 T2 pwl(0 0 {t2} 0 {t2+rise} {peak} {t2+rise+fall} 0
+ {t2+gap} 0 {t2+gap+rise} {-peak} {t2+gap+rise+fall} 0)
IP3 0 T3 pwl(0 0 {t3} 0 {t3+rise} {peak} {t3+rise+fall} 0
+ {t3+gap} 0 {t3+gap+rise} {-peak} {t3+gap+rise+fall} 0)
IP4 0 T4 pwl(0 0 {t4} 0 {t4+rise} {peak} {t4+rise+fall} 0
+ {t4+gap} 0 {t4+gap+rise} {-peak} {t4+gap+rise+fall} 0)
