.subckt vco vdd vddo vss vtune b1 b0 outp outn
* BLOCKS
xcore tp tn ct vdd vss vco_core
xvaractor tp tn vtune vss vco_varactor
xbank tp tn ct b0 b1 vdd vss vco_bank
xbuffer tp tn ct outp outn vddo vss vco_buffer
xinductor tp tn ct vco_inductor

* ESTIMATED INTERCONNECT
* Tank routing between the drawn blocks and the inductor, 15 fF on each side. tank_wiring adds
* the drawn blocks' own tank wiring where they are simulated from their schematics, and is zero
* where their extraction brings it.
cwiretp tp vss {15f + tank_wiring}
cwiretn tn vss {15f + tank_wiring}
cwirect ct vss 5f
.ends vco
