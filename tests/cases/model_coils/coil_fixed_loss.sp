.subckt coil a b l=15n q=8 f0=900meg
lcoil a mid {l}
rcoil mid b 5
.ends coil
