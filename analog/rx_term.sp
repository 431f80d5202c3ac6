.subckt rx_term padp padn vinp vinn vbias coarse1 vdd vss
* 50 ohm per side to the centre tap
Rtp padp ctap {50*rscale}
Rtn padn ctap {50*rscale}

* centre-tap decoupling, under 25 ohm above 1.3 GHz
Cctap ctap vss {5p*cscale}

* 2 pF coupling per side
Ccp padp vinp {2p*cscale}
Ccn padn vinn {2p*cscale}

* attenuator, 0.8 pF against the 2 pF coupling divides the input by 0.7 at every frequency
* its switch opens in the two upper coarse states, where the input is weak and the chain's noise sets the margin
Cap vinp atp {0.8p*cscale}
Can vinn atn {0.8p*cscale}
Nsap atp attg vss vss nmos_rvt l=20n nfin=1600 $ about 4 ohm, so its zero with 0.8 pF sits near 50 GHz; rvt, because an open slvt switch leaks like 2 kohm at 105 C
Nsan atn attg vss vss nmos_rvt l=20n nfin=1600
* switch drive on vdd, for the lowest on resistance
Nagp attg coarse1 vdd vdd pmos_slvt l=20n nfin=8 $ static level
Nagn attg coarse1 vss vss nmos_slvt l=20n nfin=8

* 1 Mohm, a 2 us coupling constant, holds the baseline wander of random PAM4 under 1 mV rms
Rbp vinp vbias {1meg*rscale}
Rbn vinn vbias {1meg*rscale}

* wire load
Cwctap ctap vss {0.15f*wscale}
Cwvinp vinp vss {0.15f*wscale}
Cwvinn vinn vss {0.15f*wscale}
Cwatp atp vss {0.15f*wscale}
Cwatn atn vss {0.15f*wscale}
Cwattg attg vss {0.15f*wscale}
.ends rx_term
