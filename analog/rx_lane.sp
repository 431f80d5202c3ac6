.subckt rx_lane padp padn ph0 ph1 ph2 ph3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ ck0 ck1 ck2 ck3 m ckm
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 mute coarse0 coarse1 boost0 boost1 boost2
+ dac0_0 dac0_1 dac0_2 dac0_3 dac0_4 dac0_5 dac0_6 dac0_7 dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6 dac1_7 dac2_0 dac2_1 dac2_2 dac2_3 dac2_4 dac2_5 dac2_6 dac2_7
+ dac3_0 dac3_1 dac3_2 dac3_3 dac3_4 dac3_5 dac3_6 dac3_7 dac4_0 dac4_1 dac4_2 dac4_3 dac4_4 dac4_5 dac4_6 dac4_7 dac5_0 dac5_1 dac5_2 dac5_3 dac5_4 dac5_5 dac5_6 dac5_7
+ dac6_0 dac6_1 dac6_2 dac6_3 dac6_4 dac6_5 dac6_6 dac6_7 dac7_0 dac7_1 dac7_2 dac7_3 dac7_4 dac7_5 dac7_6 dac7_7 dac8_0 dac8_1 dac8_2 dac8_3 dac8_4 dac8_5 dac8_6 dac8_7
+ dac9_0 dac9_1 dac9_2 dac9_3 dac9_4 dac9_5 dac9_6 dac9_7 dac10_0 dac10_1 dac10_2 dac10_3 dac10_4 dac10_5 dac10_6 dac10_7 dac11_0 dac11_1 dac11_2 dac11_3 dac11_4 dac11_5 dac11_6 dac11_7
+ mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7
+ ibias vdd vss

* front end
xterm padp padn vinp vinn vbias vss rx_term
xvga vinp vinn vgap vgan code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 mute vbias vddr vss vga
xctle vgap vgan ctp ctn boost0 boost1 boost2 vddr vss ctle
xpost ctp ctn sp sn coarse0 coarse1 vddr vss postamp
xldo vdd vss ildo vddr vga_ldo
xbias vdd vss ibias ildo iref bias

* clocks
xck0 ph0 ck0 vdd vss clkbuf
xck1 ph1 ck1 vdd vss clkbuf
xck2 ph2 ck2 vdd vss clkbuf
xck3 ph3 ck3 vdd vss clkbuf
xckm ph0 ckm vdd vss monbuf

* slicers, three a phase: lower, middle, upper threshold
xs0 sp sn ck0 d0 db0 vdd vss dp0 dn0 slicer
xt0 dac0_0 dac0_1 dac0_2 dac0_3 dac0_4 dac0_5 dac0_6 dac0_7 dp0 dn0 vdd vss iref thdac
xs1 sp sn ck0 d1 db1 vdd vss dp1 dn1 slicer
xt1 dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6 dac1_7 dp1 dn1 vdd vss iref thdac
xs2 sp sn ck0 d2 db2 vdd vss dp2 dn2 slicer
xt2 dac2_0 dac2_1 dac2_2 dac2_3 dac2_4 dac2_5 dac2_6 dac2_7 dp2 dn2 vdd vss iref thdac
xs3 sp sn ck1 d3 db3 vdd vss dp3 dn3 slicer
xt3 dac3_0 dac3_1 dac3_2 dac3_3 dac3_4 dac3_5 dac3_6 dac3_7 dp3 dn3 vdd vss iref thdac
xs4 sp sn ck1 d4 db4 vdd vss dp4 dn4 slicer
xt4 dac4_0 dac4_1 dac4_2 dac4_3 dac4_4 dac4_5 dac4_6 dac4_7 dp4 dn4 vdd vss iref thdac
xs5 sp sn ck1 d5 db5 vdd vss dp5 dn5 slicer
xt5 dac5_0 dac5_1 dac5_2 dac5_3 dac5_4 dac5_5 dac5_6 dac5_7 dp5 dn5 vdd vss iref thdac
xs6 sp sn ck2 d6 db6 vdd vss dp6 dn6 slicer
xt6 dac6_0 dac6_1 dac6_2 dac6_3 dac6_4 dac6_5 dac6_6 dac6_7 dp6 dn6 vdd vss iref thdac
xs7 sp sn ck2 d7 db7 vdd vss dp7 dn7 slicer
xt7 dac7_0 dac7_1 dac7_2 dac7_3 dac7_4 dac7_5 dac7_6 dac7_7 dp7 dn7 vdd vss iref thdac
xs8 sp sn ck2 d8 db8 vdd vss dp8 dn8 slicer
xt8 dac8_0 dac8_1 dac8_2 dac8_3 dac8_4 dac8_5 dac8_6 dac8_7 dp8 dn8 vdd vss iref thdac
xs9 sp sn ck3 d9 db9 vdd vss dp9 dn9 slicer
xt9 dac9_0 dac9_1 dac9_2 dac9_3 dac9_4 dac9_5 dac9_6 dac9_7 dp9 dn9 vdd vss iref thdac
xs10 sp sn ck3 d10 db10 vdd vss dp10 dn10 slicer
xt10 dac10_0 dac10_1 dac10_2 dac10_3 dac10_4 dac10_5 dac10_6 dac10_7 dp10 dn10 vdd vss iref thdac
xs11 sp sn ck3 d11 db11 vdd vss dp11 dn11 slicer
xt11 dac11_0 dac11_1 dac11_2 dac11_3 dac11_4 dac11_5 dac11_6 dac11_7 dp11 dn11 vdd vss iref thdac

* monitor
xs12 sp sn ckm m mb vdd vss dp12 dn12 slicer
xt12 mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7 dp12 dn12 vdd vss iref thdac
.ends rx_lane
