.subckt colamp_integrator bus vref out mc mcb s0 s0b vbp vdd vss

* OTA1 TAIL
XMT tail vbp vdd vdd sg13_hv_pmos w=88u l=2u ng=11 as=14.4p ad=14.4p ps=99.6u pd=99.6u ; 11 bias fingers at 2 uA, twice the gm for twice the Miller capacitor

* OTA1 INPUT PAIR
* Non-inverting input on vref, inverting input on the bus.
XM1A d1 bus tail tail sg13_hv_pmos w=50u l=0.5u ng=5 as=9p ad=9p ps=61.8u pd=61.8u ; 50 um2 per side for flicker, 92 fF gate, gm/Id 21
XM1B d1 bus tail tail sg13_hv_pmos w=50u l=0.5u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
XM2A o1 vref tail tail sg13_hv_pmos w=50u l=0.5u ng=5 as=9p ad=9p ps=61.8u pd=61.8u
XM2B o1 vref tail tail sg13_hv_pmos w=50u l=0.5u ng=5 as=9p ad=9p ps=61.8u pd=61.8u

* OTA1 MIRROR LOAD
XM3 d1 d1 vss vss sg13_hv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u ; gm a fifth of the pair, mirror pole near 50 MHz
XM4 o1 d1 vss vss sg13_hv_nmos w=3u l=4u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* OTA1 SECOND STAGE
XM6 out o1 vss vss sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=3p ps=41.2u pd=20.6u ; 200 uS for the second pole, 50 fF on o1
XM7 out vbp vdd vdd sg13_hv_pmos w=68u l=2u ng=17 as=10.8p ad=10.8p ps=77.4u pd=77.4u ; 17 half fingers, 16 uA as before

* OTA1 COMPENSATION
XRZ o1 z vss rppd w=1u l=50u ; 13 kohm, over twice 1/gm of XM6
XCC z out cap_cmim w=29u l=58u mm_ok=1 ; 2.53 pF, halves OTA1's integrated white noise power at the same loop speed

* C1, two units, top plate on the bus
XC1A bus out cap_cmim w=2.795u l=2.795u mm_ok=1 ; 12.17 fF, 25 fF with its twin and their extracted plate coupling, 12.8 uV/e-
XC1B bus out cap_cmim w=2.795u l=2.795u mm_ok=1 ; same unit as C2 so the ratio tracks

* C2, six units
XC2A c2t c2b cap_cmim w=2.795u l=2.795u mm_ok=1 ; ratio 4 needs six units against C1's two, C1 + C2 100 fF extracted
XC2B c2t c2b cap_cmim w=2.795u l=2.795u mm_ok=1
XC2C c2t c2b cap_cmim w=2.795u l=2.795u mm_ok=1
XC2D c2t c2b cap_cmim w=2.795u l=2.795u mm_ok=1
XC2E c2t c2b cap_cmim w=2.795u l=2.795u mm_ok=1
XC2F c2t c2b cap_cmim w=2.795u l=2.795u mm_ok=1

* RANGE SWITCHES
XMTOP bus mc c2t vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 2.5 kohm at 1.0 V, pole far above the loop
XMBOT out mc c2b vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; still 5 kohm with out at 1.5 V and vdd at 3.0 V
XMPT vref mcb c2t vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; parks C2 at vref, only leakage matters
XMPB vref mcb c2b vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* S0 WITH HALF-SIZE DUMMIES
* NMOS only, because a PMOS half with its well at vdd is nearly off at 1.0 V.
XMS0 bus s0 out vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 2.5 kohm into the bus keeps the reset loop's extra pole near 80 MHz
XMDV bus s0b bus vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half of S0, takes back its charge on the bus side
XMDO out s0b out vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half of S0 on the output side

.ends colamp_integrator
