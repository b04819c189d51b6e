.subckt colamp_integrator bus vref out mc mcb s0 s0b vbp vdd vss
XOTA vref bus out vbp vdd vss colamp_ota
XBANK bus out mc mcb s0 s0b vref vdd vss colamp_capbank
.ends colamp_integrator
