.subckt top a b
+ vdd vss
xleft a b vdd vss pair
xright a b vdd vss pair w=3
xstack a vdd vss stack
Rtop a b {2k*rscale}
.ends top

.subckt pair x y vdd vss w=2
Nn x y vss vss nmos_slvt l=20n nfin={2*w}
Np x y vdd vdd pmos_slvt l=20n nfin=5 $ fixed
Cload x vss {100f*cscale}
Ccouple x y {0.5p*cscale}
Cwx x vss {0.15f*wscale}
Croute y vss {8f*wscale}
Rbias x vdd {1meg*rscale}
.ends pair

* three default pairs
.subckt stack in vdd vss
xfirst in in vdd vss pair
xsecond in in vdd vss pair
xthird in in vdd vss pair
.ends stack
