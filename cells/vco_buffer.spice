.subckt vco_buffer tp tn outp outn vddo vss
* OPEN-DRAIN PAIR
* Half the width of the core NMOS at its length, 4 x 3.25 um fingers; OUTP follows tp
xmb1 outp tn sp vss sg13_lv_nmos w=13u l=0.2u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u
xmb2 outn tp sn vss sg13_lv_nmos w=13u l=0.2u ng=4 as=3.445p ad=2.47p ps=21.62u pd=14.52u

* SOURCE DEGENERATION
* One square of rppd, about 290 ohm: the gates sit at the tank common mode with no bias of their
* own, so the degeneration alone holds the current under half the core's
xrsp sp vss vss rppd w=2u l=2u
xrsn sn vss vss rppd w=2u l=2u

* PULL-UPS
* Three squares of rppd, about 800 ohm: keeps the drains above 0.5 V at 1.08 V
xrp outp vddo vss rppd w=2u l=6u
xrn outn vddo vss rppd w=2u l=6u
.ends vco_buffer
