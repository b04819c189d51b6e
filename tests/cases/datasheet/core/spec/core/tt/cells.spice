* The cells of bench core
* colamp_integrator, extracted by Magic
.subckt colamp_integrator bus vref out vdd vss
X0 out vref bus vss sg13_hv_nmos w=1u l=0.45u
.ends
