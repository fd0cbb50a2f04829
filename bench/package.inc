* semper_gain in a package: bond wires, pads and the kit's ESD diodes, the ports behind the wires
* The pad is 80 by 80 um with Metal1 as its lowest plate: 35.0 aF/um2 and 39.6 aF/um to the
* substrate (the kit's Magic extraction rules, nominal, metal1 to substrate) give 237 fF.
* Each RF pad carries diodevdd_2kv and diodevss_2kv between the macro's VDD and VSS.

* supply and grounds through their bond wires
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd_wire 0.5
lsupply vdd_wire vdd 1n
lground vss 0 0.3n
lground_in vssin 0 0.3n

* RF input: port, bond wire, pad
rbond_in rfin_port rfin_wire 0.4
lbond_in rfin_wire rfin 1n
cpad_in rfin vss 237f
xesd_in_vdd vdd rfin vss diodevdd_2kv
xesd_in_vss vdd rfin vss diodevss_2kv

* RF output: pad, bond wire, port
cpad_out rfout vss 237f
xesd_out_vdd vdd rfout vss diodevdd_2kv
xesd_out_vss vdd rfout vss diodevss_2kv
lbond_out rfout rfout_wire 1n
rbond_out rfout_wire rfout_port 0.4

* the reference's own supply follows the macro's here
.param vref_level={vdd}
.include reference.inc
