* Static power-down and code pins through 1 kohm

vpd pds 0 0
rpd pds pd 1k
vc4 cs4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 cs3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 cs2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 cs1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 cs0 0 {vdd*(code-2*floor(code/2))}
rc4 cs4 code4 1k
rc3 cs3 code3 1k
rc2 cs2 code2 1k
rc1 cs1 code1 1k
rc0 cs0 code0 1k
