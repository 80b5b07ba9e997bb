* Glenlo lumped centre-tapped inductor
* Two coupled halves wound in series, so a differential current sees
* 2 lhalf (1 + kc) and a common-mode current sees lhalf (1 - kc) a side.
* The series loss sets the differential Q to 15 at 32 GHz. The kit has no
* inductor model in ngspice, and the coil stays outside the drawn core.
.subckt glenlo_inductor pa pb ct lhalf=100p kc=0.5
.param rloss={2*3.14159265*32e9*lhalf*(1+kc)/15}
l1 pa n1 {lhalf}
r1 n1 ct {rloss}
r2 ct n2 {rloss}
l2 n2 pb {lhalf}
k12 l1 l2 {kc}
.ends glenlo_inductor
