.subckt vga inp inn outp outn
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ mute vbias vddr vss

* mute
Nmutep mutb mute vddr vddr pmos_lvt l=20n nfin=1 $ static level
Nmuten mutb mute vss vss nmos_lvt l=20n nfin=1

* series gates from the coupling nodes
Nswpn inp mutb gp vss nmos_slvt l=20n nfin=32 $ 32 fins put the gate-node pole near 55 GHz
Nswpp inp mute gp vddr pmos_slvt l=20n nfin=32 $ same as the nmos half, both at half overdrive
Nswnn inn mutb gn vss nmos_slvt l=20n nfin=32 $ 32 fins put the gate-node pole near 55 GHz
Nswnp inn mute gn vddr pmos_slvt l=20n nfin=32 $ same as the nmos half, both at half overdrive

* gates to vbias when muted
Ntiepn gp mute vbias vss nmos_slvt l=20n nfin=4 $ carries no current, only holds the gates
Ntiepp gp mutb vbias vddr pmos_slvt l=20n nfin=4
Ntienn gn mute vbias vss nmos_slvt l=20n nfin=4 $ carries no current, only holds the gates
Ntienp gn mutb vbias vddr pmos_slvt l=20n nfin=4

* input bias replica, 1/gm near 3 kohm
xrep vbias vbias vddr vss vddr vss vga_cell fins=4
Cvbias vbias vss {200f*cscale} $ holds vbias against the postamp loads

* code enables
* en is rebuilt on vddr, so every enabled switch sees the same gate drive as the always-on cells
Nenbp0 enb0 code0 vddr vddr pmos_lvt l=20n nfin=1 $ static levels
Nenbn0 enb0 code0 vss vss nmos_lvt l=20n nfin=1
Nenp0 en0 enb0 vddr vddr pmos_lvt l=20n nfin=1
Nenn0 en0 enb0 vss vss nmos_lvt l=20n nfin=1
Nenbp1 enb1 code1 vddr vddr pmos_lvt l=20n nfin=1
Nenbn1 enb1 code1 vss vss nmos_lvt l=20n nfin=1
Nenp1 en1 enb1 vddr vddr pmos_lvt l=20n nfin=1
Nenn1 en1 enb1 vss vss nmos_lvt l=20n nfin=1
Nenbp2 enb2 code2 vddr vddr pmos_lvt l=20n nfin=1
Nenbn2 enb2 code2 vss vss nmos_lvt l=20n nfin=1
Nenp2 en2 enb2 vddr vddr pmos_lvt l=20n nfin=1
Nenn2 en2 enb2 vss vss nmos_lvt l=20n nfin=1
Nenbp3 enb3 code3 vddr vddr pmos_lvt l=20n nfin=1
Nenbn3 enb3 code3 vss vss nmos_lvt l=20n nfin=1
Nenp3 en3 enb3 vddr vddr pmos_lvt l=20n nfin=1
Nenn3 en3 enb3 vss vss nmos_lvt l=20n nfin=1
Nenbp4 enb4 code4 vddr vddr pmos_lvt l=20n nfin=1
Nenbn4 enb4 code4 vss vss nmos_lvt l=20n nfin=1
Nenp4 en4 enb4 vddr vddr pmos_lvt l=20n nfin=1
Nenn4 en4 enb4 vss vss nmos_lvt l=20n nfin=1
Nenbp5 enb5 code5 vddr vddr pmos_lvt l=20n nfin=1
Nenbn5 enb5 code5 vss vss nmos_lvt l=20n nfin=1
Nenp5 en5 enb5 vddr vddr pmos_lvt l=20n nfin=1
Nenn5 en5 enb5 vss vss nmos_lvt l=20n nfin=1
Nenbp6 enb6 code6 vddr vddr pmos_lvt l=20n nfin=1
Nenbn6 enb6 code6 vss vss nmos_lvt l=20n nfin=1
Nenp6 en6 enb6 vddr vddr pmos_lvt l=20n nfin=1
Nenn6 en6 enb6 vss vss nmos_lvt l=20n nfin=1
Nenbp7 enb7 code7 vddr vddr pmos_lvt l=20n nfin=1
Nenbn7 enb7 code7 vss vss nmos_lvt l=20n nfin=1
Nenp7 en7 enb7 vddr vddr pmos_lvt l=20n nfin=1
Nenn7 en7 enb7 vss vss nmos_lvt l=20n nfin=1
Nenbp8 enb8 code8 vddr vddr pmos_lvt l=20n nfin=1
Nenbn8 enb8 code8 vss vss nmos_lvt l=20n nfin=1
Nenp8 en8 enb8 vddr vddr pmos_lvt l=20n nfin=1
Nenn8 en8 enb8 vss vss nmos_lvt l=20n nfin=1
Nenbp9 enb9 code9 vddr vddr pmos_lvt l=20n nfin=1
Nenbn9 enb9 code9 vss vss nmos_lvt l=20n nfin=1
Nenp9 en9 enb9 vddr vddr pmos_lvt l=20n nfin=1
Nenn9 en9 enb9 vss vss nmos_lvt l=20n nfin=1
Nenbp10 enb10 code10 vddr vddr pmos_lvt l=20n nfin=1
Nenbn10 enb10 code10 vss vss nmos_lvt l=20n nfin=1
Nenp10 en10 enb10 vddr vddr pmos_lvt l=20n nfin=1
Nenn10 en10 enb10 vss vss nmos_lvt l=20n nfin=1
Nenbp11 enb11 code11 vddr vddr pmos_lvt l=20n nfin=1
Nenbn11 enb11 code11 vss vss nmos_lvt l=20n nfin=1
Nenp11 en11 enb11 vddr vddr pmos_lvt l=20n nfin=1
Nenn11 en11 enb11 vss vss nmos_lvt l=20n nfin=1
Nenbp12 enb12 code12 vddr vddr pmos_lvt l=20n nfin=1
Nenbn12 enb12 code12 vss vss nmos_lvt l=20n nfin=1
Nenp12 en12 enb12 vddr vddr pmos_lvt l=20n nfin=1
Nenn12 en12 enb12 vss vss nmos_lvt l=20n nfin=1
Nenbp13 enb13 code13 vddr vddr pmos_lvt l=20n nfin=1
Nenbn13 enb13 code13 vss vss nmos_lvt l=20n nfin=1
Nenp13 en13 enb13 vddr vddr pmos_lvt l=20n nfin=1
Nenn13 en13 enb13 vss vss nmos_lvt l=20n nfin=1
Nenbp14 enb14 code14 vddr vddr pmos_lvt l=20n nfin=1
Nenbn14 enb14 code14 vss vss nmos_lvt l=20n nfin=1
Nenp14 en14 enb14 vddr vddr pmos_lvt l=20n nfin=1
Nenn14 en14 enb14 vss vss nmos_lvt l=20n nfin=1

* gp into outn
* 25 always-on fins against 21 load fins and the CTLE input divider (5.1 kohm across) set code 0 near -1 dB,
* and 25 + 44 input fins set code 15 near +7.3 dB
xonp gp outn vddr vss vddr vss vga_cell fins=25
xloadp outn outn vddr vss vddr vss vga_cell fins=21
xcp0 gp outn en0 enb0 vddr vss vga_cell fins=2
xcp1 gp outn en1 enb1 vddr vss vga_cell fins=2
xcp2 gp outn en2 enb2 vddr vss vga_cell fins=2
xcp3 gp outn en3 enb3 vddr vss vga_cell fins=2
xcp4 gp outn en4 enb4 vddr vss vga_cell fins=2
xcp5 gp outn en5 enb5 vddr vss vga_cell fins=2
xcp6 gp outn en6 enb6 vddr vss vga_cell fins=3
xcp7 gp outn en7 enb7 vddr vss vga_cell fins=3
xcp8 gp outn en8 enb8 vddr vss vga_cell fins=3
xcp9 gp outn en9 enb9 vddr vss vga_cell fins=3
xcp10 gp outn en10 enb10 vddr vss vga_cell fins=4
xcp11 gp outn en11 enb11 vddr vss vga_cell fins=4
xcp12 gp outn en12 enb12 vddr vss vga_cell fins=4
xcp13 gp outn en13 enb13 vddr vss vga_cell fins=4
xcp14 gp outn en14 enb14 vddr vss vga_cell fins=4
* a disabled cell of all 69 input fins, cross-coupled, cancels the gate-drain coupling,
* which would otherwise lift the low codes' bandwidth and load the gates in proportion to the gain
xneutp gp outp vss vddr vddr vss vga_cell fins=69

* gn into outp
xonn gn outp vddr vss vddr vss vga_cell fins=25
xloadn outp outp vddr vss vddr vss vga_cell fins=21
xcn0 gn outp en0 enb0 vddr vss vga_cell fins=2
xcn1 gn outp en1 enb1 vddr vss vga_cell fins=2
xcn2 gn outp en2 enb2 vddr vss vga_cell fins=2
xcn3 gn outp en3 enb3 vddr vss vga_cell fins=2
xcn4 gn outp en4 enb4 vddr vss vga_cell fins=2
xcn5 gn outp en5 enb5 vddr vss vga_cell fins=2
xcn6 gn outp en6 enb6 vddr vss vga_cell fins=3
xcn7 gn outp en7 enb7 vddr vss vga_cell fins=3
xcn8 gn outp en8 enb8 vddr vss vga_cell fins=3
xcn9 gn outp en9 enb9 vddr vss vga_cell fins=3
xcn10 gn outp en10 enb10 vddr vss vga_cell fins=4
xcn11 gn outp en11 enb11 vddr vss vga_cell fins=4
xcn12 gn outp en12 enb12 vddr vss vga_cell fins=4
xcn13 gn outp en13 enb13 vddr vss vga_cell fins=4
xcn14 gn outp en14 enb14 vddr vss vga_cell fins=4
xneutn gn outn vss vddr vddr vss vga_cell fins=69

* wire load
Cwmutb mutb vss {0.15f*wscale}
Cwgp gp vss {0.15f*wscale}
Cwgn gn vss {0.15f*wscale}
Cwvbias vbias vss {0.15f*wscale}
Cwenb0 enb0 vss {0.15f*wscale}
Cwenb1 enb1 vss {0.15f*wscale}
Cwenb2 enb2 vss {0.15f*wscale}
Cwenb3 enb3 vss {0.15f*wscale}
Cwenb4 enb4 vss {0.15f*wscale}
Cwenb5 enb5 vss {0.15f*wscale}
Cwenb6 enb6 vss {0.15f*wscale}
Cwenb7 enb7 vss {0.15f*wscale}
Cwenb8 enb8 vss {0.15f*wscale}
Cwenb9 enb9 vss {0.15f*wscale}
Cwenb10 enb10 vss {0.15f*wscale}
Cwenb11 enb11 vss {0.15f*wscale}
Cwenb12 enb12 vss {0.15f*wscale}
Cwenb13 enb13 vss {0.15f*wscale}
Cwenb14 enb14 vss {0.15f*wscale}
Cwen0 en0 vss {0.15f*wscale}
Cwen1 en1 vss {0.15f*wscale}
Cwen2 en2 vss {0.15f*wscale}
Cwen3 en3 vss {0.15f*wscale}
Cwen4 en4 vss {0.15f*wscale}
Cwen5 en5 vss {0.15f*wscale}
Cwen6 en6 vss {0.15f*wscale}
Cwen7 en7 vss {0.15f*wscale}
Cwen8 en8 vss {0.15f*wscale}
Cwen9 en9 vss {0.15f*wscale}
Cwen10 en10 vss {0.15f*wscale}
Cwen11 en11 vss {0.15f*wscale}
Cwen12 en12 vss {0.15f*wscale}
Cwen13 en13 vss {0.15f*wscale}
Cwen14 en14 vss {0.15f*wscale}
Cwoutp outp vss {0.15f*wscale}
Cwoutn outn vss {0.15f*wscale}
.ends vga
