.subckt colamp_cds in outr_hold outs_hold shr shrb shs shsb vdd vss

* RESET BRANCH
XMRN in shr outr_hold vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; carries the low half of the 0.2 to 1.8 V range
XMRP in shrb outr_hold vdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; helps near 1.8 V where the NMOS loses overdrive
XMRDN outr_hold shrb outr_hold vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; half-size dummy
XMRDP outr_hold shr outr_hold vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; half-size dummy
XCR outr_hold vss cap_cmim w=25.8u l=25.8u mm_ok=1 ; 1 pF keeps kT/C near 64 uV, 5 e- at the input

* SIGNAL BRANCH
XMSN in shs outs_hold vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; same as the reset branch so CDS cancels its kick
XMSP in shsb outs_hold vdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMSDN outs_hold shsb outs_hold vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMSDP outs_hold shs outs_hold vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XCS outs_hold vss cap_cmim w=25.8u l=25.8u mm_ok=1

* WIRE LOADS
Cwin in vss 6f ; input fans out to both branches
Cwr outr_hold vss 3f
Cws outs_hold vss 3f
.ends colamp_cds
