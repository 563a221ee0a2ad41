.subckt gantank_inductor p n ct vss
* two coupled halves, Ldiff = 2 L (1 + k) = 4 nH
l1 p a 1.25n
l2 ct b 1.25n
k12 l1 l2 0.6

* series loss, Q 10 at 2.6 GHz across p-n
r1 a ct 3.27
r2 b n 3.27

* winding to substrate
c1 p vss 20f
c2 n vss 20f
.ends gantank_inductor
