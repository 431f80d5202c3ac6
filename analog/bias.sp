.subckt bias vdd vss ibias ildo iref
* master mirror, two-high so that drain voltage moves the copies less
Nmaina ibias ibias mmain vss nmos_lvt l=20n nfin=10
Nmainb mmain ibias vss vss nmos_lvt l=20n nfin=10
Ncella pcell ibias mcell vss nmos_lvt l=20n nfin=4
Ncellb mcell ibias vss vss nmos_lvt l=20n nfin=4
Nfola pfol ibias mfol vss nmos_lvt l=20n nfin=1
Nfolb mfol ibias vss vss nmos_lvt l=20n nfin=1

* ldo reference
* A constant-gm core in weak inversion, so the current goes as absolute temperature over R. The pmos stacks are
* three-high because drain-induced shift is the largest error. The output moves 5.6% from 0.665 to 0.735 V at ss_cold,
* against 7.4% with two-high stacks.
Ncorea gcore gcore mcore vss nmos_lvt l=20n nfin=4 $ 0.27 uA a fin at tt, weak inversion
Ncoreb mcore gcore vss vss nmos_lvt l=20n nfin=4
Nwidea pcore gcore mwide vss nmos_lvt l=20n nfin=32 $ eight times the diode
Nwideb mwide gcore degen vss nmos_lvt l=20n nfin=32
Rdegen degen vss {60.5k*rscale} $ 1.07 uA a branch at tt
Npcorea gcore pcore mpcore vdd pmos_rvt l=20n nfin=16
Npcoreb mpcore pcore mpcore1 vdd pmos_rvt l=20n nfin=16
Npcorec mpcore1 pcore vdd vdd pmos_rvt l=20n nfin=16
Npwidea pcore pcore mpwide vdd pmos_rvt l=20n nfin=16
Npwideb mpwide pcore mpwide1 vdd pmos_rvt l=20n nfin=16
Npwidec mpwide1 pcore vdd vdd pmos_rvt l=20n nfin=16

* starting values for the solver
* Without them the operating point at the cold corners failed in 4 of 143 load and supply cases of the ldo bench's
* two-block deck. They only guide the solver, and the supply ramp of the ldo bench checks the start-up itself.
.nodeset v(gcore)=0.25 v(pcore)=0.4

* output into the replica
* Four times the core, 4.30 uA at tt. At 0.06 uA a fin the output stays saturated with 100 mV across it at ss_cold,
* where it gives 2% less than four times its diode's current, against 2% more at tt.
Npola ildo pcore mpol vdd pmos_rvt l=20n nfin=68
Npolb mpol pcore mpol1 vdd pmos_rvt l=20n nfin=68
Npolc mpol1 pcore vdd vdd pmos_rvt l=20n nfin=68

* start-up
Rstart vdd kick {2000k*rscale} $ 0.35 uA while the core runs
Nrelease kick gcore vss vss nmos_lvt l=20n nfin=4
Nstart pcore kick gcore vss nmos_lvt l=20n nfin=1

* clamp on vref
* The knee sits a drop proportional to absolute temperature below vdd, as does the pass device's saturation voltage,
* so the clamp keeps vref where the ldo still regulates. It is 92 mV at tt, 114 mV at ss_hot and 68 mV at ss_cold.
Rhead vdd head {75k*rscale}
Nheada head gcore mhead vss nmos_lvt l=20n nfin=4
Nheadb mhead gcore vss vss nmos_lvt l=20n nfin=4
Nvrefa sense ildo mvref vss nmos_lvt l=20n nfin=2
Nvrefb mvref ildo tail vss nmos_lvt l=20n nfin=2
Nkneea knee head mknee vss nmos_lvt l=20n nfin=2
Nkneeb mknee head tail vss nmos_lvt l=20n nfin=2
Ntaila tail gcore mtail vss nmos_lvt l=20n nfin=1 $ a quarter of the core's current
Ntailb mtail gcore vss vss nmos_lvt l=20n nfin=1
Nloada knee knee mload vdd pmos_rvt l=20n nfin=2
Nloadb mload knee vdd vdd pmos_rvt l=20n nfin=2
Nsensea sense knee msense vdd pmos_rvt l=20n nfin=2
Nsenseb msense knee vdd vdd pmos_rvt l=20n nfin=2
Nclamp vss sense ildo vdd pmos_slvt l=20n nfin=8 $ slvt, so the pair's swing down to its tail gives 2 uA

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
Cmcell mcell vss {0.15f*wscale}
Cmfol mfol vss {0.15f*wscale}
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
Cgcore gcore vss {0.15f*wscale}
Cpcore pcore vss {0.15f*wscale}
Cmcore mcore vss {0.15f*wscale}
Cmwide mwide vss {0.15f*wscale}
Cdegen degen vss {0.15f*wscale}
Cmpcore mpcore vss {0.15f*wscale}
Cmpwide mpwide vss {0.15f*wscale}
Cmpol mpol vss {0.15f*wscale}
Cmpcore1 mpcore1 vss {0.15f*wscale}
Cmpwide1 mpwide1 vss {0.15f*wscale}
Cmpol1 mpol1 vss {0.15f*wscale}
Ckick kick vss {0.15f*wscale}
Chead head vss {0.15f*wscale}
Cmhead mhead vss {0.15f*wscale}
Csense sense vss {0.15f*wscale}
Cmvref mvref vss {0.15f*wscale}
Cknee knee vss {0.15f*wscale}
Cmknee mknee vss {0.15f*wscale}
Ctail tail vss {0.15f*wscale}
Cmtail mtail vss {0.15f*wscale}
Cmload mload vss {0.15f*wscale}
Cmsense msense vss {0.15f*wscale}
Cildo ildo vss {0.15f*wscale}
Ciref iref vss {0.15f*wscale}
.ends bias
