* Chip reference and static trim pins

* chip reference on its own supply, vref_level
.include chip_reference.inc
vrefsupply vref 0 {vref_level}
xreference irefout vref chip_reference
virefpin irefout iref 0

* trim pins through 1 kohm
vt3 ts3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 ts2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 ts1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 ts0 0 {vdd*(trim-2*floor(trim/2))}
rt3 ts3 trim3 1k
rt2 ts2 trim2 1k
rt1 ts1 trim1 1k
rt0 ts0 trim0 1k
