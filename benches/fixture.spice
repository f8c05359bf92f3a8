* DIVIDER INPUT
* Four minimum kit NMOS gates and 10 fF of routing on each output
.subckt divider_input in vss
xg1 vss in vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xg2 vss in vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xg3 vss in vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xg4 vss in vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
cwire in vss 10f
.ends divider_input

* LOOP FILTER
* Output impedance of the PLL loop filter that drives VTUNE
.subckt tune_filter in out vss
rfilter in out 5k
cfilter out vss 20p
.ends tune_filter

* VCO HARNESS
* Everything between the ideal sources and the VCO pins. The sources stay in each deck,
* which alters them between runs.
.subckt vco_harness vdd_source vddo_source b1_drive b0_drive tune_source vdd vddo b1 b0 vtune outp outn vss
rdd vdd_source vdd 0.2
rddo vddo_source vddo 0.2

* Band code through kit inverters on the supply pin
xinv1 b1 b1_drive vdd vss sg13g2_inv_1
xinv0 b0 b0_drive vdd vss sg13g2_inv_1

xfilter tune_source vtune vss tune_filter
xloadp outp vss divider_input
xloadn outn vss divider_input
.ends vco_harness
