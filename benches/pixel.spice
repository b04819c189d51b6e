.subckt colamp_offpixels9 bus vss
XM1 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM2 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM3 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM4 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM5 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM6 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM7 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM8 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM9 bus vss vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends colamp_offpixels9

.subckt colamp_pixelbus bus row pd vss
* read pixel
XMACC bus row pd vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
CPD pd vss 50f

* 63 off pixels, gate and photodiode at 0 V for the most leakage
VLEAK bus offdrains 0
XOFF1 offdrains vss colamp_offpixels9
XOFF2 offdrains vss colamp_offpixels9
XOFF3 offdrains vss colamp_offpixels9
XOFF4 offdrains vss colamp_offpixels9
XOFF5 offdrains vss colamp_offpixels9
XOFF6 offdrains vss colamp_offpixels9
XOFF7 offdrains vss colamp_offpixels9

* bus and row line
CBUS bus vss 0.5p
CROW row vss 180f ; 63 more access gates along the row and the row wire
.ends colamp_pixelbus
