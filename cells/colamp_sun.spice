.subckt colamp_sun in vtriph vtripl mc mcb s0 park shs holdr holds vbp vdd vss

* TRIP LEVEL OF THE LATCHED RANGE
XMSELH ref mcb vtriph vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; static, drives one gate from a 1.5 V tap
XMSELL ref mc vtripl vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same as its partner

* COMPARATOR
* The pair's well sits on the tail, because the body effect would take the tail up against vdd at 3.0 V.
XMT tail vbp vdd vdd sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; half the vbpf diode, 0.25 uA
XMIN da in tail tail sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 2 um2 keeps the load on the integrator output near 5 fF
XMREF db ref tail tail sg13_hv_pmos w=2u l=1u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; same as XMIN, a few mV of mismatch against 65 mV of margin in the low range
XMLA da da vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; long for matching
XMLB db da vss vss sg13_hv_nmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as XMLA
XMGAIN high db vss vss sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; twice a mirror device, so it balances the load at the mirror's gate level
XMLOAD high vbp vdd vdd sg13_hv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 0.25 uA, and none while the input is below the trip level
XMCN trip high vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; long, so the crowbar of the slow gain-stage edge stays small
XMCP trip high vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; wider than the NMOS for a mid-rail threshold

* CLEAR, S0 AND PARK
XMCLRN1 clearb park clearn vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic on microsecond phases, smallest practical
XMCLRN2 clearn s0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same as XMCLRN1
XMCLRP1 clearb s0 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for similar edges
XMCLRP2 clearb park vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as XMCLRP1

* OTA1 AT ITS RAIL
* A pixel that saturates before its transfer rails OTA1 while SHS tracks. With OTA1 railed the SC amplifier
* clips, and the reset sample falls with the pixel's own current in the pre-window, so without a force the
* read would come out darker with more light. No read within full scale takes OTA1 this close to vdd.
XMRLP railb in vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; below 15 nA only within about 0.7 V of vdd
XMRLN railb kbias vss vss sg13_hv_nmos w=0.6u l=10u as=0.18p ad=0.18p ps=2.2u pd=2.2u ; twice the keeper's sink, 15 nA
XMRIN rail railb vss vss sg13_hv_nmos w=0.3u l=2u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; long, so the crowbar of the slow edge stays small
XMRIP rail railb vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; wider than the NMOS for a mid-rail threshold

* SET, (PARK AND TRIP) OR (SHS AND RAIL), WHILE NO CLEAR
* Park and SHS are next to the output. With park low, trip edges in the signal window never share charge
* with setb, and with SHS low neither do rail edges in the pre-window.
XMSETN1 setb park setn1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic size, three in series still pull setb in a few ns
XMSETN2 setn1 trip setn2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
XMSETN4 setb shs setn3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
XMSETN5 setn3 rail setn2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
XMSETN3 setn2 clearb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
XMSETP3 setb clearb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; logic size
XMSETP1 setp park vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same
XMSETP2 setp trip vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same
XMSETP4 setb shs setp vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same
XMSETP5 setb rail setp vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same

* FLAG
* The flag is a capacitor node that the set and clear devices drive, and a starved inverter of 7.5 nA only
* keeps it. A keeper that can turn the flag over within one simulator step lets ngspice settle on the other
* state at its default tolerances, which a cross-coupled latch did at phase edges.
XMSET flag setb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; about 20 ns to vdd
XMCLR1 flag park clearn2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; S0 AND park, tens of ns against the keeper
XMCLR2 clearn2 s0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same as XMCLR1
XCFLAG flag vss cap_cmim w=3.6u l=3.6u mm_ok=1 ; 20 fF, the keeper needs 8 us to move it by 3 V
XMFLBN flagb flag vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic size, drives the keeper and the force gate
XMFLBP flagb flag vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS
XMKBP kbias vbp vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 0.015 of the 4u/2u vbpf diode, 7.5 nA
XMKBN kbias kbias vss vss sg13_hv_nmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; diode for the NMOS half of the keeper
XMKUS keepup vbp vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; 7.5 nA
XMKUP flag flagb keepup vdd sg13_hv_pmos w=0.3u l=0.4u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; switch only, the starving device sets the current
XMKDN flag flagb keepdn vss sg13_hv_nmos w=0.3u l=0.45u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; switch only
XMKDS keepdn kbias vss vss sg13_hv_nmos w=0.3u l=10u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; mirrors XMKBN, 7.5 nA

* FORCE = FLAG AND NOT PARK AND NOT SHS
* flagb is next to the output, so an SHS edge in an unforced read cannot lift force onto the holds.
XMFN1 force flagb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; logic size
XMFN2 force park vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
XMFN3 force shs vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same
XMFP1 fp1 shs vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; three in series, still tens of ns into the switch gates
XMFP2 fp2 park fp1 vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as XMFP1
XMFP3 force flagb fp2 vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as XMFP1
XMFBN forceb force vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; one small gate to drive
XMFBP forceb force vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS

* FORCE SWITCHES
* Long and narrow for their off leakage, which droops a 1 pF hold in every read. The signal hold has only
* the six cycles from SHS to the valid output to reach vss.
XMFR holdr forceb vdd vdd sg13_hv_pmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; reset hold to vdd, with 29 cycles before the valid output
XMFS holds force vss vss sg13_hv_nmos w=0.3u l=4u as=0.09p ad=0.09p ps=1.2u pd=1.2u ; signal hold from 1.8 V to within 1 uV of vss in six cycles at every corner

* WIRING
Cwref ref vss 1f ; selected tap to the pair
Cwtail tail vss 1f
Cwda da vss 0.5f
Cwdb db vss 0.5f
Cwhigh high vss 1f ; gain stage to the output inverter
Cwtrip trip vss 1f ; comparator to the set gate
Cwclear clearb vss 1f
Cwflagb flagb vss 1f
Cwsetb setb vss 1f
Cwstack1 setn1 vss 0.5f ; stack nodes
Cwstack2 setn2 vss 0.5f
Cwstack4 setn3 vss 0.5f
Cwsetp setp vss 0.5f
Cwrailb railb vss 0.5f ; rail detector to its inverter
Cwrail rail vss 1f ; inverter to the set gate
Cwstack3 clearn2 vss 0.5f
Cwkeepup keepup vss 0.5f
Cwkeepdn keepdn vss 0.5f
Cwkbias kbias vss 0.5f
Cwclearn clearn vss 0.5f
Cwfp1 fp1 vss 0.5f
Cwfp2 fp2 vss 0.5f
Cwforce force vss 2f ; both switch gates
Cwforceb forceb vss 2f
.ends colamp_sun
