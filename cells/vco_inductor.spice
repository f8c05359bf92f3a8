* Lumped centre-tapped 2 nH differential inductor, Q = 10 at 5 GHz and 27 C
.subckt vco_inductor tp tn ct
* HALVES
* Two coupled halves of 0.667 nH with k = 0.5 give 2*0.667n*(1+0.5) = 2.0 nH differential.
* Ln is written from the centre-tap side so that a differential current enters both dotted ends.
Lp tp xp 0.6667n
Ln xn tn 0.6667n
Kpn Lp Ln 0.5

* SERIES LOSS
* 3.11 ohm a half gives Q = 10.0 at 5 GHz and 27 C with the substrate capacitance below;
* the TopMetal2 temperature coefficient lowers Q to 8.3 at 85 C
Rp xp ct 3.11 tc1=3.8e-3
Rn ct xn 3.11 tc1=3.8e-3

* SUBSTRATE CAPACITANCE
Csubp tp 0 10f
Csubn tn 0 10f
Csubc ct 0 10f
.ends vco_inductor
