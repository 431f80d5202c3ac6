.subckt postamp inp inn outp outn coarse vddr vss vbias

* fixed input cells, slvt with lvt in parallel. the lvt part runs in weak inversion, and its expansion
* offsets the compression of the slvt part at the low vddr of the hot corners
Nipp outn inp spp vddr pmos_slvt l=20n nfin=24
Nilpp outn inp spp vddr pmos_lvt l=20n nfin=95
Ninp outn inp snp vss nmos_slvt l=20n nfin=24
Nilnp outn inp snp vss nmos_lvt l=20n nfin=95
Nipn outp inn spn vddr pmos_slvt l=20n nfin=24
Nilpn outp inn spn vddr pmos_lvt l=20n nfin=95
Ninn outp inn snn vss nmos_slvt l=20n nfin=24
Nilnn outp inn snn vss nmos_lvt l=20n nfin=95

* coarse cells, 0.44 of the fixed ones for the 3 dB step
Ncpp outn inp cpp vddr pmos_slvt l=20n nfin=10
Nclpp outn inp cpp vddr pmos_lvt l=20n nfin=42
Ncnp outn inp cnp vss nmos_slvt l=20n nfin=10
Nclnp outn inp cnp vss nmos_lvt l=20n nfin=42
Ncpn outp inn cpn vddr pmos_slvt l=20n nfin=10
Nclpn outp inn cpn vddr pmos_lvt l=20n nfin=42
Ncnn outp inn cnn vss nmos_slvt l=20n nfin=10
Nclnn outp inn cnn vss nmos_lvt l=20n nfin=42

* coarse switches, their ron degenerates the coarse cells as the resistors do the fixed ones
Nsnp cnp coarse vss vss nmos_slvt l=20n nfin=45
Nsnn cnn coarse vss vss nmos_slvt l=20n nfin=45
Nspp cpp coarseb vddr vddr pmos_slvt l=20n nfin=67
Nspn cpn coarseb vddr vddr pmos_slvt l=20n nfin=67

* coarseb from an inverter on vddr, the only supply here
Ncbp coarseb coarse vddr vddr pmos_slvt l=20n nfin=1
Ncbn coarseb coarse vss vss nmos_slvt l=20n nfin=1

* degeneration, gm*R near 0.2, which limits the lvt part's expansion at cold
* the pmos side is higher so the output sits at vbias and the loads carry no dc
Rspp vddr spp {63*rscale}
Rsnp snp vss {51*rscale}
Rspn vddr spn {63*rscale}
Rsnn snn vss {51*rscale}

* loads, 600 ohm against 12 fF of slicers and route and about 6 fF of drains
Rlp outn vbias {600*rscale}
Rln outp vbias {600*rscale}

* vbias holder, a copy of the vga's replica cell at 48 times its size. the vga's own replica is near 5 kohm,
* so without it the loads would move vbias with the input common mode at the postamp's open-loop gain
Nhp vbias vbias hp vddr pmos_slvt l=20n nfin=96
Nhps hp vss vddr vddr pmos_slvt l=20n nfin=192
Nhn vbias vbias hn vss nmos_slvt l=20n nfin=96
Nhns hn vddr vss vss nmos_slvt l=20n nfin=192

* wire load
Cwspp spp vss {0.15f*wscale}
Cwsnp snp vss {0.15f*wscale}
Cwspn spn vss {0.15f*wscale}
Cwsnn snn vss {0.15f*wscale}
Cwcpp cpp vss {0.15f*wscale}
Cwcnp cnp vss {0.15f*wscale}
Cwcpn cpn vss {0.15f*wscale}
Cwcnn cnn vss {0.15f*wscale}
Cwcoarseb coarseb vss {0.15f*wscale}
Cwhp hp vss {0.15f*wscale}
Cwhn hn vss {0.15f*wscale}
Cwoutp outp vss {0.15f*wscale}
Cwoutn outn vss {0.15f*wscale}

* route to the twelve slicers, 40 um
Croutep outp vss {8f*wscale}
Crouten outn vss {8f*wscale}
.ends postamp
