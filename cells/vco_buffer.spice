.subckt vco_buffer tp tn outp outn vddo vss
* OPEN-DRAIN PAIR
* Half the width of the core NMOS at its length, 5 x 5.25 um fingers; OUTP follows tp
xmb1 outp tn sp vss sg13_lv_nmos w=26.25u l=0.25u ng=5 as=5.775p ad=5.775p ps=33.7u pd=33.7u
xmb2 outn tp sn vss sg13_lv_nmos w=26.25u l=0.25u ng=5 as=5.775p ad=5.775p ps=33.7u pd=33.7u

* SOURCE DEGENERATION
* Half a square of rppd, about 140 ohm: the gates sit on ct, so without it the pair draws
* more than the core (2.4 mA against 1.7 mA at typical) for a swing far above what the
* divider needs
xrsp sp vss vss rppd w=4u l=2u
xrsn sn vss vss rppd w=4u l=2u

* PULL-UPS
* 1.5 squares of rppd, about 400 ohm: keeps the drains above 0.5 V at 1.08 V
xrp outp vddo vss rppd w=4u l=6u
xrn outn vddo vss rppd w=4u l=6u
.ends vco_buffer
