.subckt colamp_rowdrv in row vbn vdd vss

* INPUT INVERTER
Xinvn inb in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; light load, two gates
Xinvp inb in vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; twice the NMOS for equal edges

* ROW STAGE
Xup row inb vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u ; small gate keeps the inverter light, and 8 to 16 ns into the loaded row is fast enough
Xdown row inb tail vss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u ; switch only, well above the starved current
Xstarve tail vbn vss vss sg13_hv_nmos w=4u l=5u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 0.8 of the bias diode's 1 uA per unit W/L, so 0.8 uA ramps the row by 0.8 vdd in about 0.5 us

* WIRING
Cwinb inb vss 1f ; inverter to both row stage gates
Cwtail tail vss 0.5f ; switch to current source

.ends
