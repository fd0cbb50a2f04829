* Supply, chip reference and static pins around semper_gain, no package

* supply with its bond wire resistance
vsupply vdd_pin 0 {vdd}
rsupply vdd_pin vdd 0.1

* the reference's own supply follows the macro's here
.param vref_level={vdd}
.include reference.inc
