.subckt colamp_rowdrv in row vbn vdd vss

* INPUT INVERTER
Xinvn inb in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; light load, two gates
Xinvp inb in vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges

* ROW STAGE
Xup row inb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; about 40 uA gives a 10 to 20 ns rise into 200 fF
Xdown row inb tail vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; switch only, well above the starved current
Xstarve tail vbn vss vss sg13_hv_nmos w=2u l=5u as=0.6p ad=0.6p ps=4.6u pd=4.6u ; 0.4 of the 2u/2u bias diode, so 0.8 uA ramps the row by 0.8 vdd in about 0.5 us

* WIRING
Cwinb inb vss 1f ; inverter to both row stage gates
Cwtail tail vss 0.5f ; switch to current source

.ends
