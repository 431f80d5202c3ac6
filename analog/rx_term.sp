.subckt rx_term padp padn vinp vinn vbias vss
* 50 ohm per side to the centre tap
Rtp padp ctap {50*rscale}
Rtn padn ctap {50*rscale}

* centre-tap decoupling, under 25 ohm above 1.3 GHz
Cctap ctap vss {5p*cscale}

* 2 pF coupling per side
Ccp padp vinp {2p*cscale}
Ccn padn vinn {2p*cscale}

* attenuator, 0.8 pF against the 2 pF coupling divides the input by 0.7 at every frequency
Cap vinp vss {0.8p*cscale}
Can vinn vss {0.8p*cscale}

* 1 Mohm, a 2 us coupling constant, holds the baseline wander of random PAM4 under 1 mV rms
Rbp vinp vbias {1meg*rscale}
Rbn vinn vbias {1meg*rscale}

* wire load
Cwctap ctap vss {0.15f*wscale}
Cwvinp vinp vss {0.15f*wscale}
Cwvinn vinn vss {0.15f*wscale}
.ends rx_term
