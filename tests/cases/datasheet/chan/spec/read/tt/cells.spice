* The cells of bench read
* colamp_integrator, extracted by Magic
.subckt colamp_integrator bus vref out vdd vss
X0 out vref bus vss sg13_hv_nmos w=1u l=0.45u
.ends
* colamp_cds
.subckt colamp_cds in outr_hold outs_hold vdd vss
XCR outr_hold vss cap_cmim w=25.8u l=25.8u
.ends colamp_cds
