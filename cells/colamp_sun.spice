.subckt colamp_sun in vtriph vtripl mc mcb s0 park shs holdr holds vbp vdd vss

* BIAS
XMNBP nbias vbp vdd vdd sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; half the 4u/2u vbpf diode, 0.25 uA
XMNBN nbias nbias vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; diode for every NMOS source below

* TRIP LEVEL OF THE LATCHED RANGE
* The high-range level sits near 2 V at slow_cold, where an NMOS alone stops passing.
XMSHP vtriph mc ref vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; static, drives one gate, so the smallest practical
XMSHN vtriph mcb ref vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same reason
XMSLN vtripl mc ref vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same reason
XMSLP vtripl mcb ref vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same reason

* COMPARATOR
* An NMOS pair, because the high-range level leaves a PMOS tail about 0.2 V at slow_cold.
XMT tail nbias vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 0.25 uA
XMIN da in tail vss sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 2 um2 keeps the load on the integrator output near 5 fF
XMREF db ref tail vss sg13_hv_nmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; same as XMIN, a few mV of mismatch against 70 mV of margin at fast
XMLA da da vdd vdd sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; long for matching
XMLB db da vdd vdd sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as XMLA
XMGAIN cmp db vdd vdd sg13_hv_pmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice a mirror device, balances its load at the mirror's gate level
XMLOAD cmp nbias vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; 0.25 uA, pulls cmp down past the trip level
XMPARK cmp park vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; holds cmp high outside the pre-window, far stronger than the 0.25 uA sink
* The two high-gain nodes carry capacitors, so that neither moves more than about 5 V/us. A comparator
* that turned over within one time step stopped the sun bench at fast and at ff_slowpass.
XCDB db vss cap_cmim w=5.7u l=5.7u mm_ok=1 ; 50 fF, 0.25 uA of mirror current at most
XCCMP cmp vss cap_cmim w=8.1u l=8.1u mm_ok=1 ; 100 fF, the 0.25 uA sink

* OTA1 AT ITS RAIL
* A pixel that saturates before its transfer rails OTA1 while SHS tracks. With OTA1 railed the SC amplifier
* clips, and the reset sample falls with the pixel's own current in the pre-window, so without a force the
* read would come out darker with more light. No read within full scale takes OTA1 this close to vdd.
XMRLP railb in vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; below 15 nA only within about 0.7 V of vdd
XMRLN railb nbias vss vss sg13_hv_nmos w=0.3u l=20u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 0.06 of the diode, 15 nA
XMSHS railb shs vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; holds railb high while SHS is open, far stronger than the 15 nA sink
XCRAILB railb vss cap_cmim w=2.5u l=2.5u mm_ok=1 ; 10 fF, 1.5 V/us on the sink

* FLAG
* A 100 fF node that two PMOS set and one NMOS clears, with no feedback. A bistable keeper turned over
* within one simulator step at ngspice's default tolerances. A 7.5 nA sink gives the node a DC path and
* lets a set flag fall by about 0.55 V over the 29 cycles from park's fall to the valid output.
XMSETT flag cmp vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; trip in the pre-window, about 1 uA at most
XMSETR flag railb vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; OTA1 at its rail while SHS tracks
XMCLR flag clear vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; S0 and park, at the start of a read only, weak, as every logic device here
XCFLAG flag vss cap_cmim w=8.1u l=8.1u mm_ok=1 ; 100 fF, about 10 V/us from one set device
XMFLK flag nbias vss vss sg13_hv_nmos w=0.3u l=40u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 0.03 of the diode, 7.5 nA
XMFLBN flagb flag vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; restores the dynamic flag, weak, as every logic device here
XMFLBP flagb flag vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; wider than the NMOS for a mid-rail threshold
XMFLN flagq flagb vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak, as every logic device here
XMFLP flagq flagb vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; wider than the NMOS for a mid-rail threshold

* GATING
* Each AND is a transmission gate with a pull-down on its output, so no node is left floating between
* series devices. Every logic device is long and narrow. A half-switched gate then draws a few uA at
* most, where minimum devices drew hundreds through the supply's resistance in the simulator's
* iterations and stopped the run.
XMPBN parkb park vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak, as every logic device here
XMPBP parkb park vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; wider than the NMOS for a mid-rail threshold
XMSBN shsb shs vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak, as every logic device here
XMSBP shsb shs vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; wider than the NMOS for a mid-rail threshold
XMCGN s0 park clear vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; clear = S0 while park
XMCGP s0 parkb clear vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; PMOS half of the gate, passes the high level
XMCGD clear parkb vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; pull-down, holds the output low while the gate is off
XMAGN flagq parkb aft vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; flag after park
XMAGP flagq park aft vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; PMOS half of the gate, passes the high level
XMAGD aft park vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; pull-down, holds the output low while the gate is off
XMFGN aft shsb force vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; and outside SHS
XMFGP aft shs force vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; PMOS half of the gate, passes the high level
XMFGD force shs vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; pull-down, holds the output low while the gate is off
XMFBN forceb force vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak, as every logic device here
XMFBP forceb force vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; wider than the NMOS for a mid-rail threshold

* FORCE SWITCHES
* Long and narrow for their off leakage, which droops a 1 pF hold in every read. The signal hold has only
* the six cycles from SHS to the valid output to reach vss.
XMFR holdr forceb vdd vdd sg13_hv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; reset hold to vdd, forced 10 cycles before the valid output (park's fall to SHS, SHS to valid)
XMFS holds force vss vss sg13_hv_nmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; signal hold from 1.8 V to within 1 uV of vss in six cycles at every corner

* WIRING
Cwref ref vss 1f ; selected level to the pair
Cwtail tail vss 1f
Cwda da vss 0.5f
Cwdb db vss 0.5f
Cwcmp cmp vss 1f ; comparator to its set device
Cwrailb railb vss 0.5f ; rail detector to its set device
Cwnbias nbias vss 1f
Cwflagb flagb vss 0.5f
Cwflagq flagq vss 0.5f
Cwparkb parkb vss 1f
Cwshsb shsb vss 1f
Cwclear clear vss 0.5f
Cwaft aft vss 0.5f
Cwforce force vss 2f ; both switch gates
Cwforceb forceb vss 2f
.ends colamp_sun
