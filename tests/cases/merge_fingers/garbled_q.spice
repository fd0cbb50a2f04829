* made-up netlist with a bipolar line, which the merge does not read
.subckt pair in out vss
X0 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Q1 out in vss npn13G2
.ends
