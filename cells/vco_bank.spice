.subckt vco_bank tp tn ct b0 b1 vdd vss
* Junction areas follow the kit's rule (end diffusion 0.34 um, shared diffusion 0.38 um).

* BIT 0 CONTROL
* The kit inverter that drives b0 kicks the pin about 3.4 mV past its rail at each edge, which
* the inverter below would see across its oxide at 1.32 V, so the pin is filtered first.
* 51 kohm and 150 fF, about 8 ns
Xfilter0 b0 bit0 vss rppd w=0.5u l=12u b=7
Xinput0 bit0 vss cap_cmim w=10u l=10u
* Four times sg13g2_inv_1, which charges the hold capacitor within a few ns
Xinvert0_n gate0 bit0 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1 as=1.006p ad=1.006p ps=6.6u pd=6.6u
Xinvert0_p gate0 bit0 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=1 as=1.523p ad=1.523p ps=9.64u pd=9.64u
* The on switch couples the tank's 2f ripple onto its gate through the channel. 1.2 pF shunts it,
* and 51 kohm to ct holds the gate 2 to 6 mV inside the rails.
Xhold0 gate0 vss cap_cmim w=28.28u l=28.28u
Xtrim0 gate0 ct vss rppd w=0.5u l=12u b=7
* An off cell's plates are held at ct, the middle of their swing, through an 8u transmission gate,
* which conducts at mid-supply on either half. An on cell's plates sit at 30 to 45 mV, set by the
* 51 kohm lift against the 1u/1u pull-down, so the on switch's gate to channel stays under the
* limit on the ripple's troughs. The pass devices are 8u because 2u left the off plates unsettled
* within a frequency run.
Xpass0_n ct bit0 plate_bias0 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpass0_p ct gate0 plate_bias0 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpull0 plate_bias0 gate0 vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlift0 ct plate_bias0 vss rppd w=0.5u l=12u b=7

* BIT 1 CONTROL
* As bit 0, except that the pull-down is twice as wide for the MSB's four plates, so their on-state
* time constant matches the LSB's, and the lift half the resistance to keep the on-state level.
Xfilter1 b1 bit1 vss rppd w=0.5u l=12u b=7
Xinput1 bit1 vss cap_cmim w=10u l=10u
Xinvert1_n gate1 bit1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1 as=1.006p ad=1.006p ps=6.6u pd=6.6u
Xinvert1_p gate1 bit1 vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=1 as=1.523p ad=1.523p ps=9.64u pd=9.64u
Xhold1 gate1 vss cap_cmim w=28.28u l=28.28u
Xtrim1 gate1 ct vss rppd w=0.5u l=12u b=7
Xpass1_n ct bit1 plate_bias1 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpass1_p ct gate1 plate_bias1 vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xpull1 plate_bias1 gate1 vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xlift1 ct plate_bias1 vss rppd w=0.5u l=5.58u b=7

* UNIT CELLS
* To scale the LSB step to S fF at typical, drawn, multiply the cap_cmim w and the switch finger width by S/32,
* then recompute as, ad, ps and pd. The cap_cmim l, finger count and bias resistors stay.
* Switch diffusions: 5 fingers of 8.27u, odd so both plates get one end (0.34u) and two shared (0.38u) diffusions.

* LSB CELL
* 93 fF plates in series through the switch give a drawn step of 32 fF at typical, 0.63 of the
* drawn varactor span at slow_hot. The off plates at ct add junction capacitance and the drawn cell
* adds wiring on the plates, so the size is set by the drawn step at fast_cold, 28 fF against 26 fF.
Xtop0 tp cell0_p cap_cmim w=9.5u l=6.5u
Xbottom0 tn cell0_n cap_cmim w=9.5u l=6.5u
* 41.35u at l=0.13u is about 15 ohm on
Xswitch0 cell0_p gate0 cell0_n vss sg13_lv_nmos w=41.35u l=0.13u ng=5 as=9.097p ad=9.097p ps=51.82u pd=51.82u
* 39 kohm, so that an on cell's plates settle within 10 ns at slow_hot
Xbias0_p cell0_p plate_bias0 vss rppd w=0.5u l=9u b=7
Xbias0_n cell0_n plate_bias0 vss rppd w=0.5u l=9u b=7

* MSB CELLS
* Two copies of the LSB cell on gate1
Xtop1 tp cell1_p cap_cmim w=9.5u l=6.5u
Xbottom1 tn cell1_n cap_cmim w=9.5u l=6.5u
Xswitch1 cell1_p gate1 cell1_n vss sg13_lv_nmos w=41.35u l=0.13u ng=5 as=9.097p ad=9.097p ps=51.82u pd=51.82u
Xbias1_p cell1_p plate_bias1 vss rppd w=0.5u l=9u b=7
Xbias1_n cell1_n plate_bias1 vss rppd w=0.5u l=9u b=7

Xtop2 tp cell2_p cap_cmim w=9.5u l=6.5u
Xbottom2 tn cell2_n cap_cmim w=9.5u l=6.5u
Xswitch2 cell2_p gate1 cell2_n vss sg13_lv_nmos w=41.35u l=0.13u ng=5 as=9.097p ad=9.097p ps=51.82u pd=51.82u
Xbias2_p cell2_p plate_bias1 vss rppd w=0.5u l=9u b=7
Xbias2_n cell2_n plate_bias1 vss rppd w=0.5u l=9u b=7

* FIXED CAPACITANCE
* 73 fF across the tank places the bands of the drawn VCO, code 2 at 0.55 V near 5.05 GHz at
* typical. The drawn core, varactor and bank add about 75 fF to the tank, which the schematic lacks.
Xfixed tp tn cap_cmim w=7u l=7u
.ends vco_bank
