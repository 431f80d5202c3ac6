.subckt vga_cell in out en enb vddr vss fins=2
* input pair, lvt pmos for rest margin at the hot corners, slvt nmos keeps the trip point
Nmp out in sp vddr pmos_lvt l=20n nfin={fins}
Nmn out in sn vss nmos_slvt l=20n nfin={fins}
* switches twice the input width, so their drop stays a small part of vref
Nsp sp enb vddr vddr pmos_slvt l=20n nfin={2*fins}
Nsn sn en vss vss nmos_slvt l=20n nfin={2*fins}
* wire load
Cwsp sp vss {0.15f*wscale}
Cwsn sn vss {0.15f*wscale}
Cwout out vss {0.15f*wscale}
.ends vga_cell
