* Chip reference stand-in: 50 uA sourced into OUT by a PMOS mirror on SUPPLY. mismatch=0 takes
* the mirror out of a mismatch sample, so that a sample's spread is the macro's own.
.subckt chip_reference out supply mismatch=1
iset gate 0 50u
xdiode gate gate supply supply sg13_lv_pmos w=4u l=2u ng=2 mm_ok={mismatch}
xout out gate supply supply sg13_lv_pmos w=4u l=2u ng=2 mm_ok={mismatch}
.ends chip_reference
