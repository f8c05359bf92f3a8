.subckt vco_core tp tn ct vdd vss
* Junction areas follow the kit's rule (end diffusion 0.34 um, shared diffusion 0.38 um),
* with the drains inside for even finger counts and one end diffusion on each side for odd ones.

* CROSS-COUPLED NMOS PAIR
* 5 x 10.5 um at 0.25 um: the halo lowers Vth from 0.49 V (0.13 um) to 0.40 V at ss, -40 C,
* and 10.5 um fingers keep the narrow-width rise of Vth small. The width takes the tank
* capacitance left after the varactor and bank; it reaches a loop gain of 2.31 at ss, -40 C,
* short of the 2.5 aimed for, since more width would push the bands lower.
xmn1 tp tn sn vss sg13_lv_nmos w=52.5u l=0.25u ng=5 as=11.55p ad=11.55p ps=65.2u pd=65.2u
xmn2 tn tp sn vss sg13_lv_nmos w=52.5u l=0.25u ng=5 as=11.55p ad=11.55p ps=65.2u pd=65.2u

* CROSS-COUPLED PMOS PAIR
* 21 x 5 um at 0.13 um: lowest Vsg at the start-up density at ss, -40 C; twice the NMOS
* width puts ct near mid-rail so both pseudo-resistances get the same gate drive.
* Fingers stay at 5 um because the kit model loses PMOS current above about 15 um a finger.
xmp1 tp tn sp vdd sg13_lv_pmos w=105u l=0.13u ng=21 as=20.7p ad=20.7p ps=118.28u pd=118.28u
xmp2 tn tp sp vdd sg13_lv_pmos w=105u l=0.13u ng=21 as=20.7p ad=20.7p ps=118.28u pd=118.28u

* NMOS PSEUDO-RESISTANCES, GATES ON THE CENTRE TAP
* 6 x 10 um at 0.5 um: the long channel has the lowest Vth, so the drop stays near 30 mV
* at ss, -40 C and rises to about 80 mV at typical; sn is a virtual ground for the tank
xmn3 sn ct vss vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmn4 sn ct vss vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* PMOS PSEUDO-RESISTANCES, GATES ON THE CENTRE TAP
* 32 x 5 um at 0.25 um: same drop as the NMOS side at typical and at ss, -40 C
xmp3 sp ct vdd vdd sg13_lv_pmos w=160u l=0.25u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
xmp4 sp ct vdd vdd sg13_lv_pmos w=160u l=0.25u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
.ends vco_core
