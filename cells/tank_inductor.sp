* tank_inductor: lumped center-tapped 1.5 nH, Q of 10 at 5 GHz
.subckt tank_inductor p n ct

* halves with k = 0.5, as a symmetric spiral, so 2 x 0.5 nH x (1 + k) = 1.5 nH differential
Lhalf1 p a 0.5n
Lhalf2 ct b 0.5n
Kspiral Lhalf1 Lhalf2 0.5

* series loss of each half, 2 pi 5 GHz 1.5 nH / 10 / 2
Rloss1 a ct 2.356
Rloss2 b n 2.356
.ends tank_inductor
