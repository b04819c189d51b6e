* The cells of bench noise
* colamp_ota
.subckt colamp_ota inp inn out vbp vdd vss
XM1 out inp vss vss sg13_hv_nmos w=1u l=1u
.ends colamp_ota
