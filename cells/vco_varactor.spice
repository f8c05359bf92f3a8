.subckt vco_varactor tp tn vtune vss

* COUPLING CAPACITORS
* 35 x 35 um, 1.84 pF: five times the 367 fF that each gate sees at VTUNE 0.55 V
Xcouple_p tp gate_p cap_cmim w=35u l=35u
Xcouple_n tn gate_n cap_cmim w=35u l=35u

* GATE BIAS
* 3.4 kohm holds the gates on vss with a 7.5 ns time constant at typical and 9.0 ns at ss with
* the slow passives, so a step of the tank common mode has gone within a frequency run.
* The pair loads the tank with 6.8 kohm differential.
Xbias_p gate_p vss vss rppd w=0.5u l=6.4u
Xbias_n gate_n vss vss rppd w=0.5u l=6.4u

* VARACTOR ARRAY
* 26 pairs of 0.5u x 9.74u give a 64 fF span as the tank sees it at typical, 0.1 to 1.0 V.
* The widest finger with Nx=1 has the least fixed capacitance for its span.
* G1 and G2 swap on every other pair because the kit's G1-G2 coupling branch has its resistor on the G2 side.
Xpair1 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair2 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair3 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair4 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair5 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair6 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair7 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair8 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair9 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair10 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair11 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair12 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair13 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair14 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair15 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair16 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair17 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair18 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair19 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair20 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair21 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair22 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair23 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair24 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair25 gate_p vtune gate_n vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
Xpair26 gate_n vtune gate_p vss sg13_hv_svaricap l=0.5u w=9.74u Nx=1
.ends vco_varactor
