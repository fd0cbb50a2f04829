* Chip reference and static trim pins

* chip reference: 50 uA into a PMOS mirror on its own supply, vref_level
vrefsupply vref 0 {vref_level}
iset pref 0 50u
xrefdiode pref pref vref vref sg13_lv_pmos w=4u l=2u ng=2
xrefout irefout pref vref vref sg13_lv_pmos w=4u l=2u ng=2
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
