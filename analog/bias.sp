.subckt bias vdd vss ibias ildo iref
* master mirror, two-high so that drain voltage moves the copies less
Nmaina ibias ibias mmain vss nmos_lvt l=20n nfin=10
Nmainb mmain ibias vss vss nmos_lvt l=20n nfin=10
Nldoa pldo ibias mldo vss nmos_lvt l=20n nfin=4
Nldob mldo ibias vss vss nmos_lvt l=20n nfin=4
Ncella pcell ibias mcell vss nmos_lvt l=20n nfin=4
Ncellb mcell ibias vss vss nmos_lvt l=20n nfin=4
Nfola pfol ibias mfol vss nmos_lvt l=20n nfin=1
Nfolb mfol ibias vss vss nmos_lvt l=20n nfin=1

* ldo reference
* 16 to 17 trims the output's drain-induced loss at vref, and weak inversion keeps it saturated with 85 mV across
* it at ss_cold
Npdl pldo pldo vdd vdd pmos_rvt l=20n nfin=16
Npol ildo pldo vdd vdd pmos_rvt l=20n nfin=17

* copy of the ldo's replica cell at 4 uA, whose trip point is the slicers' input common mode
Npdc pcell pcell vdd vdd pmos_rvt l=20n nfin=16
Npoc vcell pcell vdd vdd pmos_rvt l=20n nfin=17
Ncsp cellp vss vcell vdd pmos_slvt l=20n nfin=4
Ncsn celln vdd vss vss nmos_slvt l=20n nfin=4
Ncp common common cellp vdd pmos_slvt l=20n nfin=2
Ncn common common celln vss nmos_slvt l=20n nfin=2

* replica of the slicer input pair
* Two copies of an input device and its share of the tail, one at the common mode and one a step above it. Their
* difference is the pair's gm times the step, so the dac's current follows the gm that sets its input-referred lsb.
* The step is a fifth of a weakly inverted gate-source voltage, which falls with temperature, because the slicer
* needs more dac current at -40 C than at 105 C for the same input-referred lsb.
Npdf pfol pfol vdd vdd pmos_lvt l=20n nfin=4
Npof lift pfol vdd vdd pmos_lvt l=20n nfin=4
Nlift vss common lift vdd pmos_rvt l=20n nfin=16
Rtop lift high {1600k*rscale}
Rbottom high common {400k*rscale}
Nrta rtaila vss vdd vdd pmos_slvt l=20n nfin=4
Nria rdraina common rtaila vdd pmos_slvt l=20n nfin=4
Nrtb rtailb vss vdd vdd pmos_slvt l=20n nfin=4
Nrib rdrainb high rtailb vdd pmos_slvt l=20n nfin=4
Nrdb rdrainb rdrainb vss vss nmos_lvt l=20n nfin=8
Nrmb rdraina rdrainb vss vss nmos_lvt l=20n nfin=8
Nrda rdraina rdraina vss vss nmos_lvt l=20n nfin=7
* 16 of 7 into the 19-fin reference puts the lsb near 2 mV at tt
Nrm iref rdraina vss vss nmos_lvt l=20n nfin=16

* dac reference, a 19-fin copy of the dac's unit stack
Nra pra iref vdd vdd pmos_rvt l=20n nfin=19
Nrb iref iref pra vdd pmos_rvt l=20n nfin=19

* decoupling
* The shared line is held against the dacs' switching, and the master line needs its capacitor because transients
* at ff_cold stalled on timestep without it.
Cdecouple iref vdd {200f*cscale}
Cmaster ibias vss {100f*cscale}

Cibias ibias vss {0.15f*wscale}
Cmmain mmain vss {0.15f*wscale}
Cmldo mldo vss {0.15f*wscale}
Cmcell mcell vss {0.15f*wscale}
Cmfol mfol vss {0.15f*wscale}
Cpldo pldo vss {0.15f*wscale}
Cpcell pcell vss {0.15f*wscale}
Cvcell vcell vss {0.15f*wscale}
Ccellp cellp vss {0.15f*wscale}
Ccelln celln vss {0.15f*wscale}
Ccommon common vss {0.15f*wscale}
Cpfol pfol vss {0.15f*wscale}
Clift lift vss {0.15f*wscale}
Chigh high vss {0.15f*wscale}
Crtaila rtaila vss {0.15f*wscale}
Crtailb rtailb vss {0.15f*wscale}
Crdraina rdraina vss {0.15f*wscale}
Crdrainb rdrainb vss {0.15f*wscale}
Cpra pra vss {0.15f*wscale}
Cildo ildo vss {0.15f*wscale}
Ciref iref vss {0.15f*wscale}
.ends bias
