* made-up netlist with a MOS of three nets
.subckt pair in out vss
X0 out in vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
.ends
