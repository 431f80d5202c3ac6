.subckt slicer inp inn ck q qb vdd vss dacp dacn
* local clock inverter, sized for the tail and reset gates
Nckp ckb ck vdd vdd pmos_slvt l=20n nfin=6
Nckn ckb ck vss vss nmos_slvt l=20n nfin=4

* strongarm
* ten-fin input pair for about 8 mV of offset from each device
Ntail tail ckb vdd vdd pmos_slvt l=20n nfin=20
Ninp dacp inp tail vdd pmos_slvt l=20n nfin=10
Ninn dacn inn tail vdd pmos_slvt l=20n nfin=10
* the latch pmos pair refers 0.6 of its offset to the input, so it is ten fins as well
Nlpp op on dacn vdd pmos_slvt l=20n nfin=10
Nlpn on op dacp vdd pmos_slvt l=20n nfin=10
Nlnp op on vss vss nmos_slvt l=20n nfin=3
Nlnn on op vss vss nmos_slvt l=20n nfin=3
* integration capacitance, which slows the rise to the latch threshold and gives the pair some gain over it
Cintp dacp vss {4f*cscale}
Cintn dacn vss {4f*cscale}

* reset
* The integration node reset and its equalizer are wide because the dac's full-scale current flows through them
* between evaluations. At one fin the node sat 0.2 V high at code -128 and decided the slicer alone.
Nrsp dacp ckb vss vss nmos_slvt l=20n nfin=12
Nrsn dacn ckb vss vss nmos_slvt l=20n nfin=12
Neq dacp ckb dacn vss nmos_slvt l=20n nfin=8
Nrop op ckb vss vss nmos_slvt l=20n nfin=2
Nron on ckb vss vss nmos_slvt l=20n nfin=2

* output inverters
Nbpp opb op vdd vdd pmos_slvt l=20n nfin=1
Nbnp opb op vss vss nmos_slvt l=20n nfin=1
Nbpn onb on vdd vdd pmos_slvt l=20n nfin=1
Nbnn onb on vss vss nmos_slvt l=20n nfin=1

* nand sr latch, two fins to drive the capture flop
Nsp1 q opb vdd vdd pmos_slvt l=20n nfin=2
Nsp2 q qb vdd vdd pmos_slvt l=20n nfin=2
Nsn1 q opb sq vss nmos_slvt l=20n nfin=2
Nsn2 sq qb vss vss nmos_slvt l=20n nfin=2
Nrp1 qb onb vdd vdd pmos_slvt l=20n nfin=2
Nrp2 qb q vdd vdd pmos_slvt l=20n nfin=2
Nrn1 qb onb rq vss nmos_slvt l=20n nfin=2
Nrn2 rq q vss vss nmos_slvt l=20n nfin=2

Cckb ckb vss {0.15f*wscale}
Ctail tail vss {0.15f*wscale}
Cdacp dacp vss {0.15f*wscale}
Cdacn dacn vss {0.15f*wscale}
Cop op vss {0.15f*wscale}
Con on vss {0.15f*wscale}
Copb opb vss {0.15f*wscale}
Conb onb vss {0.15f*wscale}
Csq sq vss {0.15f*wscale}
Crq rq vss {0.15f*wscale}
Cq q vss {0.15f*wscale}
Cqb qb vss {0.15f*wscale}
.ends slicer
