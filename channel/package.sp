* one section of one side, dx mm long, values per mm
* two lc cells share one loss network, because dispersion limits the section length long before the lumped loss does
.subckt package_section a b vss dx=1
* series loss
R0 a s1 {0.2*dx}              $ dc resistance, 0.5 dB of low-frequency loss at the 7 dB length
Rs1 s1 s2 {0.33*dx}           $ skin branches fitted to 0.2*sqrt(1+jf/10meg) ohm/mm within 6% from 5 MHz to 30 GHz
Ls1 s1 s2 {0.967n*dx}         $ corner 54 MHz
Rs2 s2 s3 {1.32*dx}           $ fitted
Ls2 s2 s3 {0.314n*dx}         $ corner 670 MHz
Rs3 s3 s4 {4.25*dx}           $ fitted
Ls3 s3 s4 {82p*dx}            $ corner 8.2 GHz
Rs4 s4 s5 {23.4*dx}           $ fitted
Ls4 s4 s5 {36.7p*dx}          $ corner 100 GHz, holds the fit up to 30 GHz

* lc backbone
La s5 m {0.1045n*dx}          $ half of 0.209 nH/mm, which with the skin inductance gives 50 ohm at 4 GHz
Ca m vss {63.5f*dx}           $ half of 0.127 pF/mm, 6.6 ps/mm at 4 GHz
Lb m b {0.1045n*dx}           $ other half
Cb b vss {63.5f*dx}           $ other half

* dielectric loss
Cd1 b d1 {5.13f*dx}           $ two debye branches fitted to tan delta 0.02 within 14% from 0.5 to 30 GHz
Rd1 d1 vss {31k/dx}           $ corner 1 GHz
Cd2 b d2 {5.13f*dx}           $ fitted
Rd2 d2 vss {1.84k/dx}         $ corner 17 GHz
.ends

* one side of the substrate trace, in 40 sections
* 0.92 mm sections at the 9 dB length stay within 0.1 dB of the distributed line to 8 GHz and 0.5 dB to 16 GHz
.subckt package_trace a b vss length=29
X1 a t1 vss package_section dx={length/40}
X2 t1 t2 vss package_section dx={length/40}
X3 t2 t3 vss package_section dx={length/40}
X4 t3 t4 vss package_section dx={length/40}
X5 t4 t5 vss package_section dx={length/40}
X6 t5 t6 vss package_section dx={length/40}
X7 t6 t7 vss package_section dx={length/40}
X8 t7 t8 vss package_section dx={length/40}
X9 t8 t9 vss package_section dx={length/40}
X10 t9 t10 vss package_section dx={length/40}
X11 t10 t11 vss package_section dx={length/40}
X12 t11 t12 vss package_section dx={length/40}
X13 t12 t13 vss package_section dx={length/40}
X14 t13 t14 vss package_section dx={length/40}
X15 t14 t15 vss package_section dx={length/40}
X16 t15 t16 vss package_section dx={length/40}
X17 t16 t17 vss package_section dx={length/40}
X18 t17 t18 vss package_section dx={length/40}
X19 t18 t19 vss package_section dx={length/40}
X20 t19 t20 vss package_section dx={length/40}
X21 t20 t21 vss package_section dx={length/40}
X22 t21 t22 vss package_section dx={length/40}
X23 t22 t23 vss package_section dx={length/40}
X24 t23 t24 vss package_section dx={length/40}
X25 t24 t25 vss package_section dx={length/40}
X26 t25 t26 vss package_section dx={length/40}
X27 t26 t27 vss package_section dx={length/40}
X28 t27 t28 vss package_section dx={length/40}
X29 t28 t29 vss package_section dx={length/40}
X30 t29 t30 vss package_section dx={length/40}
X31 t30 t31 vss package_section dx={length/40}
X32 t31 t32 vss package_section dx={length/40}
X33 t32 t33 vss package_section dx={length/40}
X34 t33 t34 vss package_section dx={length/40}
X35 t34 t35 vss package_section dx={length/40}
X36 t35 t36 vss package_section dx={length/40}
X37 t36 t37 vss package_section dx={length/40}
X38 t37 t38 vss package_section dx={length/40}
X39 t38 t39 vss package_section dx={length/40}
X40 t39 b vss package_section dx={length/40}
.ends

* two uncoupled 50 ohm sides, so the pair is 100 ohm differential with no odd-even mode split
.subckt package inp inn outp outn vss lossdb=7
* trace length in mm, linear between the lengths that give 7.0 and 9.0 dB at 4 GHz
.param length={29.096 + (lossdb - 7)*3.934}

* tia die pads
Cpadp inp vss 200f            $ pad and esd
Cpadn inn vss 200f            $ pad and esd

* near bond wires
Lbp inp bp 0.8n               $ about 0.8 mm of 25 um wire
Rbp bp tp 0.1                 $ between its dc and 4 GHz resistance
Lbn inn bn 0.8n               $ as lbp
Rbn bn tn 0.1                 $ as rbp

* substrate trace
Xtp tp tq vss package_trace length={length}
Xtn tn tr vss package_trace length={length}

* far bond wires
Rbq tq bq 0.1                 $ as rbp
Lbq bq outp 0.8n              $ as lbp
Rbr tr br 0.1                 $ as rbp
Lbr br outn 0.8n              $ as lbp

* grips pads
Cpadq outp vss 200f           $ pad and esd
Cpadr outn vss 200f           $ pad and esd
.ends
