.subckt thdac code0 code1 code2 code3 code4 code5 code6 code7 dacp dacn vdd vss iref
* bit sources, two-high stacks of one-fin units that copy the bias block's reference stack
Ns0a s0 iref vdd vdd pmos_rvt l=20n nfin=1
Ns0b src0 iref s0 vdd pmos_rvt l=20n nfin=1
Ns1a s1 iref vdd vdd pmos_rvt l=20n nfin=2
Ns1b src1 iref s1 vdd pmos_rvt l=20n nfin=2
Ns2a s2 iref vdd vdd pmos_rvt l=20n nfin=4
Ns2b src2 iref s2 vdd pmos_rvt l=20n nfin=4
Ns3a s3 iref vdd vdd pmos_rvt l=20n nfin=8
Ns3b src3 iref s3 vdd pmos_rvt l=20n nfin=8
Ns4a s4 iref vdd vdd pmos_rvt l=20n nfin=16
Ns4b src4 iref s4 vdd pmos_rvt l=20n nfin=16
Ns5a s5 iref vdd vdd pmos_rvt l=20n nfin=32
Ns5b src5 iref s5 vdd pmos_rvt l=20n nfin=32
Ns6a s6 iref vdd vdd pmos_rvt l=20n nfin=64
Ns6b src6 iref s6 vdd pmos_rvt l=20n nfin=64
Ns7a s7 iref vdd vdd pmos_rvt l=20n nfin=1
Ns7b src7 iref s7 vdd pmos_rvt l=20n nfin=1

* inverted code
Nip0 inverse0 code0 vdd vdd pmos_slvt l=20n nfin=1
Nin0 inverse0 code0 vss vss nmos_slvt l=20n nfin=1
Nip1 inverse1 code1 vdd vdd pmos_slvt l=20n nfin=1
Nin1 inverse1 code1 vss vss nmos_slvt l=20n nfin=1
Nip2 inverse2 code2 vdd vdd pmos_slvt l=20n nfin=1
Nin2 inverse2 code2 vss vss nmos_slvt l=20n nfin=1
Nip3 inverse3 code3 vdd vdd pmos_slvt l=20n nfin=1
Nin3 inverse3 code3 vss vss nmos_slvt l=20n nfin=1
Nip4 inverse4 code4 vdd vdd pmos_slvt l=20n nfin=1
Nin4 inverse4 code4 vss vss nmos_slvt l=20n nfin=1
Nip5 inverse5 code5 vdd vdd pmos_slvt l=20n nfin=1
Nin5 inverse5 code5 vss vss nmos_slvt l=20n nfin=1
Nip6 inverse6 code6 vdd vdd pmos_slvt l=20n nfin=1
Nin6 inverse6 code6 vss vss nmos_slvt l=20n nfin=1

* sign drivers
* Both sign nets come from a local inverter of the same size, so each sign sees the same gate. With the sign bit
* taken straight from code7 on one side and a one-fin inverter on the other, the integration nodes kicked that
* inverter's output up by 0.13 V through the two 16-fin switches on it, and negative codes injected 11% less.
Nip7 positive code7 vdd vdd pmos_slvt l=20n nfin=8 $ holds two 16-fin switch gates within about 20 mV
Nin7 positive code7 vss vss nmos_slvt l=20n nfin=8 $ holds two 16-fin switch gates within about 20 mV
Nipn negative positive vdd vdd pmos_slvt l=20n nfin=8 $ same as the positive driver
Ninn negative positive vss vss nmos_slvt l=20n nfin=8 $ same as the positive driver

* sign and magnitude steering
* A set bit joins bus setp and a clear one bus setn. code7 opens setp onto dacp for positive codes and setn
* onto dacn for negative ones, and the sources on the bus left open turn off. Code 0 injects nothing, and
* codes -1 and 0 differ by one unit rather than by a major carry. Switch fins follow the bit current above bit 3.
Nu0 setp inverse0 src0 vdd pmos_lvt l=20n nfin=1
Nd0 setn code0 src0 vdd pmos_lvt l=20n nfin=1
Nu1 setp inverse1 src1 vdd pmos_lvt l=20n nfin=1
Nd1 setn code1 src1 vdd pmos_lvt l=20n nfin=1
Nu2 setp inverse2 src2 vdd pmos_lvt l=20n nfin=1
Nd2 setn code2 src2 vdd pmos_lvt l=20n nfin=1
Nu3 setp inverse3 src3 vdd pmos_lvt l=20n nfin=2
Nd3 setn code3 src3 vdd pmos_lvt l=20n nfin=2
Nu4 setp inverse4 src4 vdd pmos_lvt l=20n nfin=4
Nd4 setn code4 src4 vdd pmos_lvt l=20n nfin=4
Nu5 setp inverse5 src5 vdd pmos_lvt l=20n nfin=8
Nd5 setn code5 src5 vdd pmos_lvt l=20n nfin=8
Nu6 setp inverse6 src6 vdd pmos_lvt l=20n nfin=16
Nd6 setn code6 src6 vdd pmos_lvt l=20n nfin=16
* one more unit for negative codes, so that code -1 sits one step below code 0
Nd7 setn vss src7 vdd pmos_lvt l=20n nfin=1
* lvt rather than slvt, because the open bus floats to vdd and leakage into its node sets an offset at 105 C
Nsp dacp negative setp vdd pmos_lvt l=20n nfin=16
Nsn dacn positive setn vdd pmos_lvt l=20n nfin=16

* bus dummies
* Each node also takes a copy of a bus while its own bus is open, so both nodes carry one bus at every code.
* Without them the connected bus loads one side only, and code 0 sat near -10 mV with code -1 13 mV above it.
Nmp dacp positive dummyp vdd pmos_lvt l=20n nfin=16
Nmn dacn negative dummyn vdd pmos_lvt l=20n nfin=16
Nbp dummyp vdd vdd vdd pmos_lvt l=20n nfin=33
Nbn dummyn vdd vdd vdd pmos_lvt l=20n nfin=33

Cs0 s0 vss {0.15f*wscale}
Cs1 s1 vss {0.15f*wscale}
Cs2 s2 vss {0.15f*wscale}
Cs3 s3 vss {0.15f*wscale}
Cs4 s4 vss {0.15f*wscale}
Cs5 s5 vss {0.15f*wscale}
Cs6 s6 vss {0.15f*wscale}
Cs7 s7 vss {0.15f*wscale}
Csrc0 src0 vss {0.15f*wscale}
Csrc1 src1 vss {0.15f*wscale}
Csrc2 src2 vss {0.15f*wscale}
Csrc3 src3 vss {0.15f*wscale}
Csrc4 src4 vss {0.15f*wscale}
Csrc5 src5 vss {0.15f*wscale}
Csrc6 src6 vss {0.15f*wscale}
Csrc7 src7 vss {0.15f*wscale}
Cinverse0 inverse0 vss {0.15f*wscale}
Cinverse1 inverse1 vss {0.15f*wscale}
Cinverse2 inverse2 vss {0.15f*wscale}
Cinverse3 inverse3 vss {0.15f*wscale}
Cinverse4 inverse4 vss {0.15f*wscale}
Cinverse5 inverse5 vss {0.15f*wscale}
Cinverse6 inverse6 vss {0.15f*wscale}
Cpositive positive vss {0.15f*wscale}
Cnegative negative vss {0.15f*wscale}
Cdummyp dummyp vss {0.15f*wscale}
Cdummyn dummyn vss {0.15f*wscale}
Csetp setp vss {0.15f*wscale}
Csetn setn vss {0.15f*wscale}
Cdacp dacp vss {0.15f*wscale}
Cdacn dacn vss {0.15f*wscale}
.ends thdac
