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
