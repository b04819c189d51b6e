.subckt colamp_bias ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vdd vss

* NMOS REFERENCE
XMN0 ibias ibias vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.4p ad=1.2p ps=17.2u pd=8.6u ; bench 2 uA, 1 uA per 4u finger
XMN1 vbp1 ibias vss vss sg13_hv_nmos w=16u l=4u ng=4 as=3.6p ad=2.4p ps=25.8u pd=17.2u ; 4 uA into XMP1's two fingers, 2 uA a finger
XMN2 vbp2 ibias vss vss sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 0.5 uA
XMN3 vbpf ibias vss vss sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 0.5 uA

* PMOS DIODES
XMP1 vbp1 vbp1 vdd vdd sg13_hv_pmos w=16.6u l=2u ng=2 as=4.98p ad=2.49p ps=34.4u pd=17.2u ; two OTA1 fingers plus 4% for the load drain voltage, 2 uA a finger, 38 uA in OTA1
XMP2 vbp2 vbp2 vdd vdd sg13_hv_pmos w=9.5u l=2u as=2.85p ad=2.85p ps=19.6u pd=19.6u ; 0.43 uA per OTA finger, 12 uA in OTA2
XMPF vbpf vbpf vdd vdd sg13_hv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; half a follower finger, 8 uA per buffer
XCF vbpf vdd cap_cmim w=25.8u l=25.8u mm_ok=1 ; 1 pF, keeps one follower's steps out of the other's current

* VREF2 AND TRIP LEVELS
* vtriph sits on its own resistor above vref2, at vref + 0.935 V. At fast (bcs, -10%) that is 0.84 V, 50 mV
* above the ramp of 0.8 nA drawn by another row on C1 over the 22.5 us pre-window, and at slow it stays
* near 2.04 V, below where a dark read's signal window would reach the rail detector at 3.0 V.
XMPR vtriph vbpf vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u ; 1 uA
XR0 vtriph vref2 vss rppd w=0.5u l=452u ; 235 kohm
XR1 vref2 r1 vss rppd w=0.5u l=336u ; 700 kohm in four legs for 0.7 V
XR2 r1 vtripl vss rppd w=0.5u l=336u ; the middle tap, vref + 0.35 V, is the low-range trip level
XR3 vtripl r3 vss rppd w=0.5u l=336u
XR4 r3 vref vss rppd w=0.5u l=336u
XCR vref2 vss cap_cmim w=51.6u l=51.6u mm_ok=1 ; 4 pF
XCT vtriph vss cap_cmim w=18.2u l=18.2u mm_ok=1 ; 0.5 pF, keeps the select gates' kicks off the high-range level, which has no other load

* ROW DRIVER BIAS
XRN ibias vbn vss rppd w=0.5u l=40u ; 20 kohm, no DC current
XCN vbn vss cap_cmim w=18.2u l=18.2u mm_ok=1 ; 0.5 pF, filters row driver kicks

* WIRING
Cwi ibias vss 3f ; reference gates
Cwp1 vbp1 vss 5f ; line to OTA1
Cwp2 vbp2 vss 5f ; line to OTA2
Cwpf vbpf vss 5f ; line to both followers
Cwr vref2 vss 5f ; line to the S01 sampling switch
Cwn vbn vss 5f ; line to the row driver
.ends colamp_bias
