.subckt colamp_scamp in vref vref2 out s01 s01b park parkb s0 s0b vbp vdd vss
XOTA inp inn out vbp vdd vss colamp_ota
XCAPS in vref vref2 inn inp out s01 s01b park parkb s0 s0b vdd vss colamp_sccaps
.ends colamp_scamp
