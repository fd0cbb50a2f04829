SEMPER-GAIN operating points of the RF devices and their replicas, trim 8, code 31
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include fixture.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd 0 0 semper_gain
rsource rfin 0 50
rload rfout 0 50

.control
set noaskquit
op
let vcas = v(xdut.vcas)
echo "vcas_v = $&vcas"

* drain-source voltage over the model's own saturation voltage (PSP vdss), device by device
let vds = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xin.xm1.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m1 vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xin.xm2.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m2 vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xin.xm1r.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xin.xm1r.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xin.xm1r.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m1r vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xin.xm2r.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xin.xm2r.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xin.xm2r.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m2r vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xgain.xm3.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m3 vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xgain.xm4.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xgain.xm4.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xgain.xm4.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m4 vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xgain.xm3r.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xgain.xm3r.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xgain.xm3r.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m3r vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xgain.xm4r.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xgain.xm4r.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xgain.xm4r.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m4r vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xbuf.xm5.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xbuf.xm5.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xbuf.xm5.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m5 vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xbuf.xm6.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xbuf.xm6.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xbuf.xm6.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m6 vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
let vds = @n.xdut.xcore.xbuf.xm6c.nsg13_lv_nmos[vds]
let vdsat = @n.xdut.xcore.xbuf.xm6c.nsg13_lv_nmos[vdss]
let ids_ma = @n.xdut.xcore.xbuf.xm6c.nsg13_lv_nmos[ids]*1e3
let margin_mv = (vds - vdsat)*1e3
echo "device m6c vds $&vds vdsat $&vdsat margin_mv $&margin_mv ids_ma $&ids_ma"
.endc
.end
