.subckt colamp_capbank vg out mc mcb s0 s0b vref vdd vss

* C1, two 12.5 fF units, top plate on the virtual ground
XC1A vg out cap_cmim w=2.835u l=2.835u mm_ok=1 ; 12.5 fF unit, 25 fF with its twin for 12.8 uV/e- at the SC output
XC1B vg out cap_cmim w=2.835u l=2.835u mm_ok=1 ; same unit as C2 so the ratio tracks

* C2, six units
XC2A c2t c2b cap_cmim w=2.835u l=2.835u mm_ok=1 ; ratio 4 needs six units against C1's two
XC2B c2t c2b cap_cmim w=2.835u l=2.835u mm_ok=1
XC2C c2t c2b cap_cmim w=2.835u l=2.835u mm_ok=1
XC2D c2t c2b cap_cmim w=2.835u l=2.835u mm_ok=1
XC2E c2t c2b cap_cmim w=2.835u l=2.835u mm_ok=1
XC2F c2t c2b cap_cmim w=2.835u l=2.835u mm_ok=1

* RANGE SWITCHES
XMTOP vg mc c2t vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 2.5 kohm at 1.0 V, pole far above the loop
XMBOT out mc c2b vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; still 5 kohm with out at 1.5 V and vdd at 3.0 V
XMPT vref mcb c2t vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; parks C2 at vref, only leakage matters
XMPB vref mcb c2b vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* S0 WITH HALF-SIZE DUMMIES
* NMOS only, because a PMOS half with its well at vdd is nearly off at 1.0 V.
XMS0 vg s0 out vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 2.5 kohm into the bus keeps the reset loop's extra pole near 80 MHz
XMDV vg s0b vg vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half of S0, takes back its charge on the bus side
XMDO out s0b out vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half of S0 on the output side

* WIRE LOADS
Cwvg vg vss 4f ; bus entry and C1 top-plate strap
Cwout out vss 4f ; output strap across the array
Cwc2t c2t vss 2f
Cwc2b c2b vss 2f
Cwcouple vg out 0.05f ; vg and out straps running side by side
.ends colamp_capbank
