* Tank wiring of the drawn core, varactor and bank, for runs of their schematics
* 126 fF on each tank node, 63 fF across the tank. The drawn VCO's bands at typical sit 54 fF
* (code 0, 0.1 V) to 69 fF (code 3, 1.0 V) above the schematic's across the tank, the part above
* 54 fF being the bank's off state. 63 fF splits the difference in frequency, about 0.7% either way.
.param tank_wiring = 126f
