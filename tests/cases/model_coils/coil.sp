.subckt coil a b l=15n q=8 f0=900meg
lcoil a mid {l}
rcoil mid b {6.283185307*f0*l/q}
.ends coil
