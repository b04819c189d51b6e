.subckt colamp_lshift in out outb vddd vdd vss

* INPUT COMPLEMENT ON VDDD
Xinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; drives one hv gate of about 5 fF
Xinvp inb in vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges

* LATCH
Xpulla nodea in vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; wide to overpower the latch PMOS from a 1.08 V input
Xpullb nodeb inb vss vss sg13_hv_nmos w=2u l=0.45u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; same as its partner
Xholda nodea nodeb vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; long so a 1.08 V thick-oxide pull-down at -20 C still sinks three times its current
Xholdb nodeb nodea vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; same as its partner

* OUTPUT DRIVERS
Xoutn out nodea vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; under 1 ns into 30 fF at slow
Xoutp out nodea vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matches the NMOS edge
Xoutbn outb nodeb vss vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; under 1 ns into 30 fF at slow
Xoutbp outb nodeb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; matches the NMOS edge

* WIRING
Cwa nodea vss 1f ; latch node to output driver
Cwb nodeb vss 1f ; latch node to output driver
Cwinb inb vss 0.5f ; complement to its pull-down

.ends
