Circuit: * run at tt
.subckt deconv a b
.ends
