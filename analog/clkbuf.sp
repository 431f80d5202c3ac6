.subckt clkbuf ckin ckout vdd vss
* first stage small to keep the phase source's load light
Np1 mid ckin vdd vdd pmos_slvt l=20n nfin=2
Nn1 mid ckin vss vss nmos_slvt l=20n nfin=2
* second stage drives three slicers, the capture flop and the route
Np2 ckout mid vdd vdd pmos_slvt l=20n nfin=6
Nn2 ckout mid vss vss nmos_slvt l=20n nfin=5

Cmid mid vss {0.15f*wscale}
Cout ckout vss {0.15f*wscale}
Croute ckout vss {8f*wscale}
.ends clkbuf
