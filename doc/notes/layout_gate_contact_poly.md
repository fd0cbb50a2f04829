# Layout: gate contacts outside the poly on one-finger devices

The first DRC of the drawn core (`signoff run signoff/lna_core.toml --only drc,lvs`) failed Cnt.g with 24 markers, two slivers of 15 nm on each side of the gate contacts of every one-finger transistor: the four dummies, M3's replica and the power-down PMOS. The script drew the poly bar that joins the gates only from the first finger's left edge to the last finger's right edge, which for one finger of 0.13 um is narrower than the 0.16 um contact.

The bar now reaches 0.15 um past the outer gate centres, so it encloses every contact by at least 0.07 um (Cnt.d) whatever the finger count. The next run passed DRC and LVS.
