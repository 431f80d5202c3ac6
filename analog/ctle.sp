.subckt ctle inp inn outp outn boost0 boost1 boost2 vddr vss
* the pmos-side boost capacitors return to vss, because an nmos switch at vss is the only strong one without vdd

* input divider, 0.71, so the cells see a smaller swing and the dc gain is -3 dB
Rap inp gip {750*rscale}
Ran inn gin {750*rscale}
Rad gip gin {3.6k*rscale}
* divider bypass on boost2, about 1.5 dB more at 4 GHz, which the degeneration alone can't reach at ff_hot
* a small switch, since its own capacitance on gip undoes the bypass and, when off, loads the vga
Cfp inp fp {300f*cscale}
Nfp fp boost2 gip vss nmos_slvt l=20n nfin=108
Cfn inn fn {300f*cscale}
Nfn fn boost2 gin vss nmos_slvt l=20n nfin=108
* holds the node of an open bypass at the gate level, without it the cold operating point fails
Rfp fp gip {50k*rscale}
Rfn fn gin {50k*rscale}

* input cell, 160 fins, the least that keeps 9 dB of boost at 4 GHz at the hot corners
* lvt pmos for rest margin at the hot corners
Nipp outn gip spp vddr pmos_lvt l=20n nfin=160
Ninp outn gip snp vss nmos_slvt l=20n nfin=160
* degeneration, about 40 mV of drop, which leaves the cells their vds at ff_hot
* the pmos side is 25% higher so the cell trips at the vga's common mode
Rspp vddr spp {390*rscale}
Rsnp snp vss {311*rscale}
* load cell, a copy of the input cell, so the cell transfer cancels and stays linear
Nlpp outn gp lpp vddr pmos_lvt l=20n nfin=160
Nlnp outn gp lnp vss nmos_slvt l=20n nfin=160
Rlpp vddr lpp {390*rscale}
Rlnp lnp vss {311*rscale}
* gate resistor makes the load inductive, low so that code 0 peaks by only about 1 dB at 1 GHz
Rgp outn gp {14k*rscale}
* boost capacitors of 100, 200 and 300 fF, zeros at 0.5 to 4.5 GHz, so that a code adds about 1 dB at 4 GHz
* switch ron about a quarter of 1/(wC) at 4 GHz
Cb0spp spp b0spp {100f*cscale}
Nb0spp b0spp boost0 vss vss nmos_slvt l=20n nfin=68
Cb0snp snp b0snp {100f*cscale}
Nb0snp b0snp boost0 vss vss nmos_slvt l=20n nfin=68
Cb1spp spp b1spp {200f*cscale}
Nb1spp b1spp boost1 vss vss nmos_slvt l=20n nfin=135
Cb1snp snp b1snp {200f*cscale}
Nb1snp b1snp boost1 vss vss nmos_slvt l=20n nfin=135
Cb2spp spp b2spp {300f*cscale}
Nb2spp b2spp boost2 vss vss nmos_slvt l=20n nfin=203
Cb2snp snp b2snp {300f*cscale}
Nb2snp b2snp boost2 vss vss nmos_slvt l=20n nfin=203

Nipn outp gin spn vddr pmos_lvt l=20n nfin=160
Ninn outp gin snn vss nmos_slvt l=20n nfin=160
Rspn vddr spn {390*rscale}
Rsnn snn vss {311*rscale}
Nlpn outp gn lpn vddr pmos_lvt l=20n nfin=160
Nlnn outp gn lnn vss nmos_slvt l=20n nfin=160
Rlpn vddr lpn {390*rscale}
Rlnn lnn vss {311*rscale}
Rgn outp gn {14k*rscale}
Cb0spn spn b0spn {100f*cscale}
Nb0spn b0spn boost0 vss vss nmos_slvt l=20n nfin=68
Cb0snn snn b0snn {100f*cscale}
Nb0snn b0snn boost0 vss vss nmos_slvt l=20n nfin=68
Cb1spn spn b1spn {200f*cscale}
Nb1spn b1spn boost1 vss vss nmos_slvt l=20n nfin=135
Cb1snn snn b1snn {200f*cscale}
Nb1snn b1snn boost1 vss vss nmos_slvt l=20n nfin=135
Cb2spn spn b2spn {300f*cscale}
Nb2spn b2spn boost2 vss vss nmos_slvt l=20n nfin=203
Cb2snn snn b2snn {300f*cscale}
Nb2snn b2snn boost2 vss vss nmos_slvt l=20n nfin=203

* wire load
Cwgip gip vss {0.15f*wscale}
Cwgin gin vss {0.15f*wscale}
Cwspp spp vss {0.15f*wscale}
Cwsnp snp vss {0.15f*wscale}
Cwlpp lpp vss {0.15f*wscale}
Cwlnp lnp vss {0.15f*wscale}
Cwgp gp vss {0.15f*wscale}
Cwspn spn vss {0.15f*wscale}
Cwsnn snn vss {0.15f*wscale}
Cwlpn lpn vss {0.15f*wscale}
Cwlnn lnn vss {0.15f*wscale}
Cwgn gn vss {0.15f*wscale}
Cwfp fp vss {0.15f*wscale}
Cwfn fn vss {0.15f*wscale}
Cwb0spp b0spp vss {0.15f*wscale}
Cwb0snp b0snp vss {0.15f*wscale}
Cwb1spp b1spp vss {0.15f*wscale}
Cwb1snp b1snp vss {0.15f*wscale}
Cwb2spp b2spp vss {0.15f*wscale}
Cwb2snp b2snp vss {0.15f*wscale}
Cwb0spn b0spn vss {0.15f*wscale}
Cwb0snn b0snn vss {0.15f*wscale}
Cwb1spn b1spn vss {0.15f*wscale}
Cwb1snn b1snn vss {0.15f*wscale}
Cwb2spn b2spn vss {0.15f*wscale}
Cwb2snn b2snn vss {0.15f*wscale}
Cwoutp outp vss {0.15f*wscale}
Cwoutn outn vss {0.15f*wscale}
.ends ctle
