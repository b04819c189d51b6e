.subckt colamp_offrow bus pd vss
XM1 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM2 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM3 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM4 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM5 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM6 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM7 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM8 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM9 bus vss pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends colamp_offrow

* photodiodes at 0 V, the state with the most leakage
.subckt colamp_offpixels9 bus vss
XROW bus vss vss colamp_offrow
.ends colamp_offpixels9

.subckt colamp_pixelbus bus row pd vss
XCOL bus row pd vss vss colamp_column
.ends colamp_pixelbus

* offpd sets the 63 off photodiodes: 0 V for the most leakage, 1.0 V for a dark column
.subckt colamp_column bus row pd offpd vss
* read pixel
XMACC bus row pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
CPD pd vss 50f

* 63 off pixels, gates at 0 V
VLEAK bus offdrains 0
XOFF1 offdrains offpd vss colamp_offrow
XOFF2 offdrains offpd vss colamp_offrow
XOFF3 offdrains offpd vss colamp_offrow
XOFF4 offdrains offpd vss colamp_offrow
XOFF5 offdrains offpd vss colamp_offrow
XOFF6 offdrains offpd vss colamp_offrow
XOFF7 offdrains offpd vss colamp_offrow

* bus and row line
CBUS bus vss 0.5p
CROW row vss 180f ; 63 more access gates along the row and the row wire
.ends colamp_column
