.subckt vga_ldo vdd vss ibias vddr
* reference replica, run at the 4 uA that enters ibias
Xreplica rep rep vdd vss ibias vss vga_cell fins=2

* bias copies of the replica's nmos half, 4 uA a unit
Ntail tail rep tailsw vss nmos_slvt l=20n nfin=16 $ eight units, 32 uA tail
Ntailsw tailsw vdd vss vss nmos_slvt l=20n nfin=32 $ matches the replica's enable switch
Nsink gate rep sinksw vss nmos_slvt l=20n nfin=48 $ 24 units, 96 uA, so the pass gate pole clears the heavy-load crossover
Nsinksw sinksw vdd vss vss nmos_slvt l=20n nfin=96 $ matches the replica's enable switch

* input stage
Nref mirror ibias tail vss nmos_slvt l=20n nfin=8 $ 2 uA per fin, moderate inversion at vref
Nsense first vddr tail vss nmos_slvt l=20n nfin=8 $ matches nref
Nmirror mirror mirror vdd vdd pmos_slvt l=20n nfin=8 $ 2 uA per fin, like the input pair
Nload first mirror vdd vdd pmos_slvt l=20n nfin=8 $ matches nmirror

* second stage
Ndrive gate first vdd vdd pmos_slvt l=20n nfin=48 $ six times nload for the sink's 96 uA, so no systematic offset

* miller compensation
* the resistor puts the zero near 3 MHz, so the amplifier runs flat at gm1*rcomp (about 25) through the crossover
Ccomp first comp {0.5p*cscale}
Rcomp comp gate {100k*rscale}

* pass device, 0.5 uA per fin at 3 mA so vdsat stays near 80 mV at ss_cold
Npass vddr gate vdd vdd pmos_rvt l=20n nfin=6000 $ rvt keeps the gate low enough for ndrive at light load

* decoupling
* 2 nF holds the heavy-load crossover below the pass gate pole, and with it the 0.5 mA step at light load to about 3.5 mV
Cdecap vddr vss {2n*cscale}

* wire load
Cwrep rep vss {0.15f*wscale}
Cwtail tail vss {0.15f*wscale}
Cwtailsw tailsw vss {0.15f*wscale}
Cwsinksw sinksw vss {0.15f*wscale}
Cwmirror mirror vss {0.15f*wscale}
Cwfirst first vss {0.15f*wscale}
Cwcomp comp vss {0.15f*wscale}
Cwgate gate vss {0.15f*wscale}
Cwvddr vddr vss {0.15f*wscale}
.ends vga_ldo
