* made-up netlist with a parameter that has no value
.subckt pair in out vss
X0 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as= ps=2.38u w=2u l=0.13u pre_layout=0
.ends
