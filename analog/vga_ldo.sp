.subckt vga_ldo vdd vss ibias vddr
* reference replica, run at the 4 uA that enters ibias
Xreplica rep rep vdd vss ibias vss vga_cell fins=2

* bias copies of the replica's nmos half, 4 uA a unit
Ntail tail rep tailsw vss nmos_slvt l=20n nfin=16 $ eight units, 32 uA tail
Ntailsw tailsw vdd vss vss nmos_slvt l=20n nfin=32 $ matches the replica's enable switch
Nsink gate rep sinksw vss nmos_slvt l=20n nfin=96 $ 48 units, 192 uA, so the pass gate pole sits seven times above the heavy-load crossover
Nsinksw sinksw vdd vss vss nmos_slvt l=20n nfin=192 $ matches the replica's enable switch

* rep decoupling
* without it the sink's gate-drain capacitance carries the pass gate's swing onto rep, and the sink and tail
* feed it back
Crep rep vss {0.2p*cscale} $ 17 degrees more at ff_cold, near its best, since more raises the heavy-load crossover

* input stage
Nref mirror ibias tail vss nmos_slvt l=20n nfin=8 $ 2 uA per fin, moderate inversion at vref
Nsense first vddr tail vss nmos_slvt l=20n nfin=8 $ matches nref
Nmirror mirror mirror vdd vdd pmos_slvt l=20n nfin=8 $ 2 uA per fin, like the input pair
Nload first mirror vdd vdd pmos_slvt l=20n nfin=8 $ matches nmirror

* second stage
Ndrive gate first vdd vdd pmos_slvt l=20n nfin=96 $ twelve times nload for the sink's 192 uA, so no systematic offset

* miller compensation
* the resistor puts the zero near 3 MHz, so the amplifier runs flat at gm1*rcomp (about 40 at tt) through the crossover
Ccomp first comp {0.5p*cscale}
Rcomp comp gate {110k*rscale} $ 3 to 7% less light-load ripple than 100k, and still at least 56 degrees everywhere

* pass device, 0.25 uA per fin at 3 mA so vdsat stays near 110 mV at ss_hot, where it is largest
Npass vddr gate vdd vdd pmos_rvt l=20n nfin=12000 $ rvt keeps the gate low enough for ndrive at light load

* decoupling
* 2 nF holds the heavy-load crossover below the pass gate pole, and with it the 0.5 mA step at light load to about 2 mV at tt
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
