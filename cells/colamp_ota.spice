.subckt colamp_ota inp inn out vbp vdd vss

* TAIL
XMT tail vbp vdd vdd sg13_hv_pmos w=88u l=2u ng=11 as=14.4p ad=14.4p ps=99.6u pd=99.6u ; 11 bias fingers, about 5 uA in OTA2

* INPUT PAIR
XM1A d1 inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 as=9p ad=9p ps=61.8u pd=61.8u ; 50 um2 per side for flicker, 92 fF gate, gm/Id 21
XM1B d1 inn tail tail sg13_hv_pmos w=50u l=0.5u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
XM2A o1 inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
XM2B o1 inp tail tail sg13_hv_pmos w=50u l=0.5u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* MIRROR LOAD
XM3 d1 d1 vss vss sg13_hv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u ; gm a fifth of the pair, mirror pole near 50 MHz
XM4 o1 d1 vss vss sg13_hv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* SECOND STAGE
XM6 out o1 vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u ; 200 uS for the second pole, 50 fF on o1
XM7 out vbp vdd vdd sg13_hv_pmos w=136u l=2u ng=17 as=21.6p ad=21.6p ps=149.4u pd=149.4u ; 17 of the 28 bias fingers

* COMPENSATION
XRZ o1 z vss rppd w=1u l=50u ; 13 kohm, over twice 1/gm of XM6, so the zero adds phase at OTA2's crossover
XCC z out cap_cmim w=29u l=58u mm_ok=1 ; 2.53 pF, the slower loop band-limits the noise passed to the holds; tau2 is 0.16 to 0.26 us, so LAG_TRIM is three cycles

* WIRING
Cwt tail vss 5f ; pair sources
Cwd1 d1 vss 3f ; mirror gates
Cwo1 o1 vss 3f ; first stage output
Cwz z vss 2f ; resistor to capacitor
Cwo out vss 5f ; output run to the pin
Cwp inp vss 2f ; input pin to the pair gates
Cwn inn vss 2f ; input pin to the pair gates
.ends colamp_ota
