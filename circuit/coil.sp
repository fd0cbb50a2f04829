* Lumped coil, Q = 10 at 2.3 GHz
.subckt coil a b l=1n
* series loss sets Q = 2*pi*f*L/R at 2.3 GHz
rloss a mid {2*3.14159265*2.3e9*l/10}
lcoil mid b {l}
.ends coil
