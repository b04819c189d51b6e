.subckt colamp_sccaps in vref2 inn inp out s01 s01b vdd vss

* C3, sixteen 12.5 fF units
XC3A in inn cap_cmim w=2.835u l=2.835u mm_ok=1 ; same unit as C1 and C4, gain set by the count
XC3B in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3C in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3D in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3E in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3F in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3G in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3H in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3I in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3J in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3K in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3L in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3M in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3N in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3O in inn cap_cmim w=2.835u l=2.835u mm_ok=1
XC3P in inn cap_cmim w=2.835u l=2.835u mm_ok=1

* C4, eight units
XC4A inn out cap_cmim w=2.835u l=2.835u mm_ok=1 ; 100 fF for a gain of -2
XC4B inn out cap_cmim w=2.835u l=2.835u mm_ok=1
XC4C inn out cap_cmim w=2.835u l=2.835u mm_ok=1
XC4D inn out cap_cmim w=2.835u l=2.835u mm_ok=1
XC4E inn out cap_cmim w=2.835u l=2.835u mm_ok=1
XC4F inn out cap_cmim w=2.835u l=2.835u mm_ok=1
XC4G inn out cap_cmim w=2.835u l=2.835u mm_ok=1
XC4H inn out cap_cmim w=2.835u l=2.835u mm_ok=1

* S01 ACROSS C4
XMAZN inn s01 out vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 10 kohm at 1.5 V, well above the OTA2 loop
XMAZP inn s01b out vdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; keeps the switch on at 1.5 V on a 3.0 V supply
XMAZDN inn s01b inn vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half-size dummy on the summing node
XMAZDP inn s01 inn vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* VREF2 SAMPLE
* S01 freezes vref2 on its own capacitor, so the reference noise is held for the read and CDS removes it.
XMREFN vref2 s01 inp vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; 200 fF settles in ns through either half
XMREFP vref2 s01b inp vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMREFDN inp s01b inp vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum width, close to half
XMREFDP inp s01 inp vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCREF inp vss cap_cmim w=11.5u l=11.5u mm_ok=1 ; 200 fF, droop over a read stays far below 1 mV

* WIRE LOADS
Cwinn inn vss 3f ; summing node between C3 and C4
Cwin in vss 4f
Cwout out vss 5f ; output run to the CDS
Cwinp inp vss 2f
.ends colamp_sccaps
