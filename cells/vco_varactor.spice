.subckt vco_varactor tp tn vtune vss

* COUPLING CAPACITORS
* 50u x 50u is 3.76 pF, about 12 times the 310 fF each gate sees at VTUNE 0.1 V
Xcouple_p tp gate_p cap_cmim w=50u l=50u
Xcouple_n tn gate_n cap_cmim w=50u l=50u

* GATE BIAS
* 51 kohm each in eight folds of 12u, loading the tank with over 100 kohm as a pair
* After a step of the tank common mode the gates return to vss with a 0.2 us time constant (51 kohm times 4 pF).
Xbias_p gate_p vss vss rppd w=0.5u l=12u b=7
Xbias_n gate_n vss vss rppd w=0.5u l=12u b=7

* VARACTOR ARRAY
* 16 pairs of 0.5u x 9.74u give 61 fF of bare span, 52 fF once coupled and averaged at 1.2 Vpp.
* The widest finger with Nx=1 has the least fixed capacitance for its span, and l=0.5u keeps the block above 14 kohm.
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
.ends vco_varactor
