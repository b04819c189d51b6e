.subckt colamp_sccaps in vref vref2 inn inp out s01 s01b park parkb s0 s0b vdd vss

* C3, SIXTEEN 25 fF UNITS
XC3A in inn cap_cmim w=4.03u l=4.03u mm_ok=1 ; same unit as C4, gain set by the count, 25 fF so the two zeros freeze half the kT/C noise of 12.5 fF units
XC3B in inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3C in inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3D in inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3E join inn cap_cmim w=4.03u l=4.03u mm_ok=1 ; twelve units parked during the pre-window, gain -0.5 there
XC3F join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3G join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3H join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3I join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3J join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3K join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3L join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3M join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3N join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3O join inn cap_cmim w=4.03u l=4.03u mm_ok=1
XC3P join inn cap_cmim w=4.03u l=4.03u mm_ok=1

* C4, eight units
XC4A inn out cap_cmim w=4.03u l=4.03u mm_ok=1 ; 200 fF for a gain of -2
XC4B inn out cap_cmim w=4.03u l=4.03u mm_ok=1
XC4C inn out cap_cmim w=4.03u l=4.03u mm_ok=1
XC4D inn out cap_cmim w=4.03u l=4.03u mm_ok=1
XC4E inn out cap_cmim w=4.03u l=4.03u mm_ok=1
XC4F inn out cap_cmim w=4.03u l=4.03u mm_ok=1
XC4G inn out cap_cmim w=4.03u l=4.03u mm_ok=1
XC4H inn out cap_cmim w=4.03u l=4.03u mm_ok=1

* S01 ACROSS C4
* Small on purpose: each zero stores S01's injection, and the second zero sees sixteen C3 units on the
* integrator output against four at the first, so the two stored steps differ by a share of that charge.
XMAZN inn s01 out vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; about 20 kohm at 1.7 V, still well above the OTA2 loop
XMAZP inn s01b out vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; keeps the switch on at 1.7 V on a 3.0 V supply
XMAZDN inn s01b inn vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum width, a little over half
XMAZDP inn s01 inn vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half-size dummy on the summing node

* PARK AND JOIN
* Both switch only while S01 is closed, so their charge goes into the zero and they need no dummies.
XMPARK join park vref vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 300 fF to vref in ns
XMJOINN join parkb in vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; in series with 300 fF, a few kohm is plenty
XMJOINP join park in vdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; keeps the join on with the integrator near 2 V at 85 C

* VREF2 SAMPLE
* S0 freezes vref2 on its own capacitor once a read, before the first zero. Both zeros then hold the same
* sample, so the reference noise cancels in the output and the second zero adds no kT/C of its own.
XMREFN vref2 s0 inp vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; 200 fF settles in ns through either half
XMREFP vref2 s0b inp vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMREFDN inp s0b inp vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; minimum width, close to half
XMREFDP inp s0 inp vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XCREF inp vss cap_cmim w=11.5u l=11.5u mm_ok=1 ; 200 fF, droop over a read stays far below 1 mV

* WIRE LOADS
Cwinn inn vss 3f ; summing node between C3 and C4
Cwin in vss 4f
Cwout out vss 5f ; output run to the CDS
Cwinp inp vss 2f
Cwjoin join vss 4f ; input plates of the twelve parked units
.ends colamp_sccaps
