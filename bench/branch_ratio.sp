SEMPER-GAIN GCT branch admittance at code 0 against M3's transconductance, 2.3 GHz
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=0

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
rsource rfin 0 50
rload rfout 0 50

.control
set noaskquit
op

* The branch is Cf1, the GCT channel, 10 ohm of rsil and Cf2 in series. The channel sits at
* VDS = 0, so its gds is its conductance. Run with --schematic, since it reads device parameters.
let gm3 = @n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[gm]
let gds_gct = @n.xdut.xcore.xgain.xgct.nsg13_lv_nmos[gds]
let omega = 2*pi*2.3e9
let r_branch = 1/gds_gct + 10
let x_branch = 2/(omega*8e-12)
let y_branch = 1/sqrt(r_branch^2 + x_branch^2)
let branch_over_gm3 = y_branch/gm3
let gm3_ms = gm3*1e3
let rch_ohm = 1/gds_gct
echo "gm3_ms = $&gm3_ms"
echo "rch_ohm = $&rch_ohm"
echo "branch_over_gm3 = $&branch_over_gm3"
.endc
.end
