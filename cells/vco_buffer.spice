.subckt vco_buffer tp tn ct outp outn vddo vss
* OPEN-DRAIN PAIR
* Half the width of the core NMOS at its length, 4 x 3.25 um fingers; OUTP follows tp
xmb1 outp gate_p sp vss sg13_lv_nmos w=13u l=0.2u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u
xmb2 outn gate_n sn vss sg13_lv_nmos w=13u l=0.2u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u

* GATE COUPLING
* The tank peaks above VDD at the fast corners, so the gates take 0.88 of its swing about ct.
* 250 fF is 7.4 times the gate.
xcouple_p tn gate_p cap_cmim w=12.9u l=12.9u
xcouple_n tp gate_n cap_cmim w=12.9u l=12.9u
* 10 kohm, which with the coupling settles within 3.4 ns at slow_hot
xbias_p gate_p ct vss rppd w=0.5u l=19.5u
xbias_n gate_n ct vss rppd w=0.5u l=19.5u

* SOURCE DEGENERATION
* One square of rppd, about 290 ohm: the gates are biased at ct, the tank common mode, so the
* degeneration alone holds the current under half the core's
xrsp sp vss vss rppd w=2u l=2u
xrsn sn vss vss rppd w=2u l=2u

* PULL-UPS
* Three squares of rppd, about 800 ohm: keeps the drains above 0.5 V at 1.08 V
xrp outp vddo vss rppd w=2u l=6u
xrn outn vddo vss rppd w=2u l=6u
.ends vco_buffer
