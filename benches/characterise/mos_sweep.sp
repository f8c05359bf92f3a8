Start-up operating point of sg13_lv_nmos and sg13_lv_pmos against length
.include corner.inc

* DEVICES UNDER TEST
* 10 um, diode-connected, bodies on their sources, fingers as in the core
* (NMOS 10 um a finger, PMOS 5 um a finger: wider PMOS fingers lose current in the kit model)
.param lval=0.13u idens=10u
xn dn dn 0 0 sg13_lv_nmos w=10u l={lval} ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
in 0 dn {idens*10}
xp dp dp 0 0 sg13_lv_pmos w=10u l={lval} ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
ip dp 0 {idens*10}

.control
set num_threads=1
echo "columns: density_ua_per_um length_um vgs_n vth_n gm_id_n cgate_n_ff_per_um vsg_p vth_p gm_id_p cgate_p_ff_per_um stack_v"
foreach density 5u 10u 20u
  foreach length 0.13u 0.15u 0.18u 0.20u 0.25u 0.30u 0.35u 0.40u 0.50u
    alterparam idens=$density
    alterparam lval=$length
    reset
    op
    let vgsn = v(dn)
    let vthn = @n.xn.nsg13_lv_nmos[vth]
    let gmidn = @n.xn.nsg13_lv_nmos[gm] / @n.xn.nsg13_lv_nmos[ids]
    let cgn = (@n.xn.nsg13_lv_nmos[cgg] + @n.xn.nsg13_lv_nmos[cgsol] + @n.xn.nsg13_lv_nmos[cgdol]) / 10u * 1e9
    let vsgp = -v(dp)
    let vthp = @n.xp.nsg13_lv_pmos[vth]
    let gmidp = @n.xp.nsg13_lv_pmos[gm] / abs(@n.xp.nsg13_lv_pmos[ids])
    let cgp = (@n.xp.nsg13_lv_pmos[cgg] + @n.xp.nsg13_lv_pmos[cgsol] + @n.xp.nsg13_lv_pmos[cgdol]) / 10u * 1e9
    let stack = vgsn + vsgp
    let dens = $density * 1e6
    let len = $length * 1e6
    echo "row $&dens $&len $&vgsn $&vthn $&gmidn $&cgn $&vsgp $&vthp $&gmidp $&cgp $&stack"
  end
end
.endc
.end
