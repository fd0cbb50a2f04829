SEMPER-GAIN in its package, kicked at every code: ringing inside stage 2 must die away
.include ../circuit/lna_core.sp
.include ../circuit/semper_gain.sp
.include package.inc
.include codepins.inc
.param trim=8 code=31

xdut rfin rfout iref pd code4 code3 code2 code1 code0 trim3 trim2 trim1 trim0 vdd vss vssin semper_gain
+ lg=6n ls=1.1n

* A 50 ps kick at the input reaches M3's gate through stage 1 and the interstage cap, so it
* excites the loop that M3's tuned gate and drain close through Cgd and the GCT branch.
* The outer ports alone (mu) cannot see that loop.
vkick kick 0 dc 0 pulse(0 20m 0.5n 20p 20p 50p 1)
rsource kick rfin_port 50
vsense rfout_port load 0
rload load 0 50

.include kick_ringing.inc
.end
