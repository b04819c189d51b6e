.subckt colamp_scamp in vref2 out s01 s01b vbp vdd vss
XOTA inp inn out vbp vdd vss colamp_ota
XCAPS in vref2 inn inp out s01 s01b vdd vss colamp_sccaps
.ends colamp_scamp
