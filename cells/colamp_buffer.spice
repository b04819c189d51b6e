.subckt colamp_buffer in out vbp vdd vss

XMS out vbp vdd vdd sg13_hv_pmos w=64u l=2u ng=8 as=12p ad=9.6p ps=83u pd=66.4u ; 8 uA, 16 times the vbpf diode
XMF vss in out out sg13_hv_pmos w=40u l=1u ng=4 as=9p ad=6p ps=61.8u pd=41.2u ; 40 um2 gate for matching, well on the source for unity gain

Cwi in vss 2f ; hold capacitor to gate
Cwo out vss 5f ; source to the output pin
.ends colamp_buffer
