.subckt vco_bank tp tn b0 b1 vdd vss

* BIT INVERTERS
* sg13g2_inv_1 sizes, since the outputs only hold the switch gates static
Xinvert0_n gate0 b0 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
Xinvert0_p gate0 b0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
Xinvert1_n gate1 b1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
Xinvert1_p gate1 b1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* UNIT CELLS
* Plates are biased from the bit input, so they sit at vss when the cell is on and at vdd when it is off.
* The off switch then has Vgs = -VDD and reverse-biased junctions.
* To scale the LSB step to S fF, multiply the cap_cmim w and the switch finger width by S/38,
* then recompute as, ad, ps and pd. The cap_cmim l, finger count and bias resistors stay.
* This holds the off share and the cell Q, so the code 0 resistance falls as 38/S.
* Switch diffusions: 5 fingers of 8.77u, odd so both plates get one end (0.34u) and two shared (0.38u) diffusions.

* LSB CELL
* 98 fF plates in series through the switch give the 38.5 fF step, 0.6 of the varactor span
Xtop0 tp cell0_p cap_cmim w=10.08u l=6.5u
Xbottom0 tn cell0_n cap_cmim w=10.08u l=6.5u
* 43.85u at l=0.13u is about 14 ohm on, for about 12 fF off
Xswitch0 cell0_p gate0 cell0_n vss sg13_lv_nmos w=43.85u l=0.13u ng=5 as=9.647p ad=9.647p ps=54.82u pd=54.82u
* 51 kohm, eight folds of 12u, which keeps code 3 above 50 kohm
Xbias0_p cell0_p b0 vss rppd w=0.5u l=12u b=7
Xbias0_n cell0_n b0 vss rppd w=0.5u l=12u b=7

* MSB CELLS
* Two copies of the LSB cell on gate1
Xtop1 tp cell1_p cap_cmim w=10.08u l=6.5u
Xbottom1 tn cell1_n cap_cmim w=10.08u l=6.5u
Xswitch1 cell1_p gate1 cell1_n vss sg13_lv_nmos w=43.85u l=0.13u ng=5 as=9.647p ad=9.647p ps=54.82u pd=54.82u
Xbias1_p cell1_p b1 vss rppd w=0.5u l=12u b=7
Xbias1_n cell1_n b1 vss rppd w=0.5u l=12u b=7

Xtop2 tp cell2_p cap_cmim w=10.08u l=6.5u
Xbottom2 tn cell2_n cap_cmim w=10.08u l=6.5u
Xswitch2 cell2_p gate1 cell2_n vss sg13_lv_nmos w=43.85u l=0.13u ng=5 as=9.647p ad=9.647p ps=54.82u pd=54.82u
Xbias2_p cell2_p b1 vss rppd w=0.5u l=12u b=7
Xbias2_n cell2_n b1 vss rppd w=0.5u l=12u b=7

* FIXED CAPACITANCE
* 55 fF across the tank places the bands of the drawn VCO, code 2 at 0.55 V near 5.05 GHz at
* typical. The drawn core, varactor and bank add about 75 fF to the tank, which the schematic lacks.
Xfixed tp tn cap_cmim w=6u l=6u
.ends vco_bank
