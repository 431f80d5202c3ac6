.subckt postamp inp inn outp outn coarse0 coarse1 vddr vss

* first stage, 6 dB step on coarse1
* each switch shorts part of its feedback resistor at the virtual ground, so it carries almost no swing and the
* stage before sees the same load in every state. the first stage has the larger step, so that in states 0 and 1
* it keeps little swing
Rap inp ap {1.6k*rscale} $ the ctle's load
Rafp mp axp {2k*rscale} $ about 1 dB with the switch closed
Ragp axp ap {3.1k*rscale} $ 6 dB more with it open
Natnp axp coarse1b ap vss nmos_slvt l=20n nfin=16 $ ron small against 3.1 kohm
Natpp axp coarse1 ap vddr pmos_slvt l=20n nfin=16
Napp mp ap vddr vddr pmos_lvt l=20n nfin=72 $ trips near the ctle's output level
Nanp mp ap vss vss nmos_slvt l=20n nfin=56

Ran inn an {1.6k*rscale}
Rafn mn axn {2k*rscale}
Ragn axn an {3.1k*rscale}
Natnn axn coarse1b an vss nmos_slvt l=20n nfin=16
Natpn axn coarse1 an vddr pmos_slvt l=20n nfin=16
Napn mn an vddr vddr pmos_lvt l=20n nfin=72
Nann mn an vss vss nmos_slvt l=20n nfin=56

* second stage, 3 dB step on coarse0
Rbp mp bp {2k*rscale} $ the first stage's load
Rbfp outp bxp {4.1k*rscale} $ 5 dB with the switch closed
Rbgp bxp bp {2.5k*rscale} $ 3 dB more with it open
Nbtnp bxp coarse0b bp vss nmos_slvt l=20n nfin=16 $ ron small against 2.5 kohm
Nbtpp bxp coarse0 bp vddr pmos_slvt l=20n nfin=16
Nbpp outp bp vddr vddr pmos_lvt l=20n nfin=112 $ drives the slicers and the route
Nbnp outp bp vss vss nmos_slvt l=20n nfin=64 $ trips a few mV above the first stage, lifting the output

Rbn mn bn {2k*rscale}
Rbfn outn bxn {4.1k*rscale}
Rbgn bxn bn {2.5k*rscale}
Nbtnn bxn coarse0b bn vss nmos_slvt l=20n nfin=16
Nbtpn bxn coarse0 bn vddr pmos_slvt l=20n nfin=16
Nbpn outn bn vddr vddr pmos_lvt l=20n nfin=112
Nbnn outn bn vss vss nmos_slvt l=20n nfin=64

* cross-coupled load on the first stage
* its negative differential conductance cancels part of the second stage's input load and raises the loop gain,
* and its common-mode conductance damps the common-mode gain. larger pairs, or one on the output, cost more
* linearity at the hot corners than the loop gain gives back
Nxpp mp mn vddr vddr pmos_lvt l=20n nfin=6
Nxnp mp mn vss vss nmos_slvt l=20n nfin=4
Nxpn mn mp vddr vddr pmos_lvt l=20n nfin=6
Nxnn mn mp vss vss nmos_slvt l=20n nfin=4

* feedback capacitors, one across each feedback resistor at the same time constant, so that a stage's pole does not
* move with its switch. the 8 GBd eye needs little above the nyquist frequency, while half the noise power at the
* slicers lay above 8 GHz
Cfap mp axp {3f*cscale} $ 6 ps with 2 kohm
Cgap axp ap {1.9f*cscale} $ 5.9 ps with 3.1 kohm
Cfan mn axn {3f*cscale}
Cgan axn an {1.9f*cscale}
Cfbp outp bxp {4.9f*cscale} $ 20 ps with 4.1 kohm
Cgbp bxp bp {8f*cscale} $ 20 ps with 2.5 kohm
Cfbn outn bxn {4.9f*cscale}
Cgbn bxn bn {8f*cscale}

* neutralization from each virtual ground to the opposite output, about the inverters' gate-drain capacitance
* across the feedback resistors. more than this peaks the low states
Cnap mn ap {0.55f*cscale}
Cnan mp an {0.55f*cscale}
Cnbp outn bp {0.8f*cscale}
Cnbn outp bn {0.8f*cscale}

* switch controls on vddr
Nc0p coarse0b coarse0 vddr vddr pmos_slvt l=20n nfin=1
Nc0n coarse0b coarse0 vss vss nmos_slvt l=20n nfin=1
Nc1p coarse1b coarse1 vddr vddr pmos_slvt l=20n nfin=1
Nc1n coarse1b coarse1 vss vss nmos_slvt l=20n nfin=1

* wire load
Cwap ap vss {0.15f*wscale}
Cwan an vss {0.15f*wscale}
Cwaxp axp vss {0.15f*wscale}
Cwaxn axn vss {0.15f*wscale}
Cwmp mp vss {0.15f*wscale}
Cwmn mn vss {0.15f*wscale}
Cwbp bp vss {0.15f*wscale}
Cwbn bn vss {0.15f*wscale}
Cwbxp bxp vss {0.15f*wscale}
Cwbxn bxn vss {0.15f*wscale}
Cwc0 coarse0b vss {0.15f*wscale}
Cwc1 coarse1b vss {0.15f*wscale}
Cwoutp outp vss {0.15f*wscale}
Cwoutn outn vss {0.15f*wscale}

* route to the twelve slicers, 40 um
Croutep outp vss {8f*wscale}
Crouten outn vss {8f*wscale}
.ends postamp
