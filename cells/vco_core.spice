.subckt vco_core tp tn ct vdd vss
* Junction areas follow the kit's rule (end diffusion 0.34 um, shared diffusion 0.38 um). Even finger
* counts put the drains inside, so the tank sees only shared diffusions.

* CROSS-COUPLED NMOS PAIR
* 8 x 3.25 um at 0.2 um rather than 0.13 um: at the same width and bias a scratch run cut the
* fast_cold oxide peak from 1.32 to 1.22 V, for a loop gain at slow_hot of 1.56 against 1.66.
xmn1 tp gate_n1 sn vss sg13_lv_nmos w=26u l=0.2u ng=8 as=5.915p ad=4.94p ps=36.14u pd=29.04u
xmn2 tn gate_n2 sn vss sg13_lv_nmos w=26u l=0.2u ng=8 as=5.915p ad=4.94p ps=36.14u pd=29.04u

* CROSS-COUPLED PMOS PAIR
* 8 x 5 um at 0.13 um, the shortest PMOS having the lowest Vth; 5 um fingers because the kit
* model loses PMOS current above about 15 um a finger
xmp1 tp gate_p1 sp vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmp2 tn gate_p2 sp vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* GATE COUPLING
* 12.1 x 12.1 um, 220 fF, 3.3 times the 67 fF that an NMOS gate shows over a cycle at typical.
* The gates take 0.77 of the tank swing, which holds the oxide under 1.32 V at ss, 1.32 V, -40 C,
* where the replica bias is highest; 340 fF gave 1.342 V there and 250 fF 1.309 V.
xcouple_n1 tn gate_n1 cap_cmim w=12.1u l=12.1u
xcouple_n2 tp gate_n2 cap_cmim w=12.1u l=12.1u
xcouple_p1 tn gate_p1 cap_cmim w=12.1u l=12.1u
xcouple_p2 tp gate_p2 cap_cmim w=12.1u l=12.1u

* GATE BIAS RESISTORS
* 10 kohm: the four load the tank by about 4%, and with the coupling they settle differentially
* in 4 ns; the common mode also sees the replica node and takes 6 ns
xbias_n1 gate_n1 bias_n vss rppd w=0.5u l=19.5u
xbias_n2 gate_n2 bias_n vss rppd w=0.5u l=19.5u
xbias_p1 gate_p1 bias_p vss rppd w=0.5u l=19.5u
xbias_p2 gate_p2 bias_p vss rppd w=0.5u l=19.5u

* PAIR BIAS REPLICAS
* Each pair mirrors a diode-connected replica of a thirtieth of its width, fed through rppd from the
* other rail (13 kohm for the NMOS, 10 kohm for the PMOS, set for drops under 60 mV on the
* pseudo-resistances at ss, 1.08 V, -40 C). The gate bias then tracks the threshold: it sits
* 0.24 V (NMOS) and 0.11 V (PMOS) beyond ct on slow silicon, where start-up needs the drive, and
* within 40 mV of it at the fast corners, which keeps the oxide under 1.32 V there. It follows a rail
* rather than the supply midpoint, so the drive beyond ct falls as the supply rises.
xreplica_n bias_n bias_n vss vss sg13_lv_nmos w=0.87u l=0.2u ng=1 as=0.296p ad=0.296p ps=2.42u pd=2.42u
xfeed_n vdd bias_n vss rppd w=0.5u l=26u
xreplica_p bias_p bias_p vdd vdd sg13_lv_pmos w=1.33u l=0.13u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u
xfeed_p bias_p vss vss rppd w=0.5u l=20u

* NMOS PSEUDO-RESISTANCES, GATES ON THE CENTRE TAP
* Drawn as two equal halves so that one sits on each side of the pair in the layout, keeping sn
* symmetric about the tp/tn centre line. 18 x 10 um at 0.5 um, where the NMOS threshold is lowest;
* sn is a virtual ground for the tank, so the width costs no tank capacitance.
xmn3 sn ct vss vss sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmn4 sn ct vss vss sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u

* PMOS PSEUDO-RESISTANCES, GATES ON THE CENTRE TAP
* Two halves as on the NMOS side, 42 x 5 um at 0.25 um
xmp3 sp ct vdd vdd sg13_lv_pmos w=210u l=0.25u ng=42 as=41.4p ad=39.9p ps=236.56u pd=225.96u
xmp4 sp ct vdd vdd sg13_lv_pmos w=210u l=0.25u ng=42 as=41.4p ad=39.9p ps=236.56u pd=225.96u
.ends vco_core
