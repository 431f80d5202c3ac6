.subckt monbuf ckin ckout vdd vss
Np1 mid ckin vdd vdd pmos_slvt l=20n nfin=1 $ one fin, so ph0 sees little beside its clkbuf
Nn1 mid ckin vss vss nmos_slvt l=20n nfin=1 $ one fin, so ph0 sees little beside its clkbuf
Np2 ckout mid vdd vdd pmos_slvt l=20n nfin=2 $ one slicer, two capture flops and 3 fF, a third of clkbuf's load
Nn2 ckout mid vss vss nmos_slvt l=20n nfin=2 $ one slicer, two capture flops and 3 fF, a third of clkbuf's load

Cmid mid vss {0.15f*wscale}
Cout ckout vss {0.15f*wscale}
Croute ckout vss {3f*wscale}
.ends monbuf
