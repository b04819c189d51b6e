.include $ROOT/benches/pixel.spice
.include $ROOT/benches/clock.spice

* SUPPLIES, REFERENCE AND BIAS
VDD vddsrc 0 {vdd}
RDD vddsrc vdd 10
VREF vrefsrc 0 dc 1.0 ac 0
RREF vrefsrc vref 100
IBIAS vdd ibias 2u
RBIAS vdd ibias 1G
XBIAS ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vdd 0 colamp_bias

* SWITCH GATES, 3.3 V DOMAIN
* Each gate is a bench source so a phase can be frozen, or held subthreshold as a large resistor.
VS0 s0src 0 {vdd}
RS0 s0src s0h 1k
VS0B s0bsrc 0 0
RS0B s0bsrc s0hb 1k
VS01 s01src 0 {vdd}
RS01 s01src s01h 1k
VS01B s01bsrc 0 0
RS01B s01bsrc s01hb 1k
VMC mcsrc 0 0
RMC mcsrc mch 1k
VMCB mcbsrc 0 {vdd}
RMCB mcbsrc mchb 1k
VROW rowsrc 0 0
RROW rowsrc row 1k
VSHS shssrc 0 {vdd}
RSHS shssrc shsh 1k
VSHSB shsbsrc 0 0
RSHSB shsbsrc shshb 1k
VSHR shrsrc 0 {vdd}
RSHR shrsrc shrh 1k
VSHRB shrbsrc 0 0
RSHRB shrbsrc shrhb 1k
VPARK parksrc 0 {vdd}
RPARK parksrc parkh 1k
VPARKB parkbsrc 0 0
RPARKB parkbsrc parkhb 1k

* VREF2 SAMPLE GATES
* S0 drives this switch in the channel, but its source sits at vref2 like S01's. In the integrating
* phases it is held at the S01 replica's level, because the S0 level would leave inp with no DC path.
VS0R s0rsrc 0 {vdd}
RS0R s0rsrc s0rh 1k
VS0RB s0rbsrc 0 0
RS0RB s0rbsrc s0rhb 1k

* INTEGRATOR
* OTA1's loop is closed inside the drawn cell, so its loop gain is taken from the closed loop.
XINT bus vref intout mch mchb s0h s0hb vbp1 vdd 0 colamp_integrator
Cwint intout 0 5f

* SC AMPLIFIER, LOOP BROKEN AT THE OTA OUTPUT
XOTA2 inp inn ota2out vbp2 vdd 0 colamp_ota
VINJ2 scout ota2out dc 0 ac 0
IINJ2 0 scout dc 0 ac 0
XCAPS intout vref vref2 inn inp scout s01h s01hb parkh parkhb s0rh s0rhb vdd 0 colamp_sccaps
Cwsc scout 0 5f

* CDS, FOLLOWERS AND PIXEL
XCDS scout holdr holds shrh shrhb shsh shshb vdd 0 colamp_cds
XBUFR holdr outr vbpf vdd 0 colamp_buffer
XBUFS holds outs vbpf vdd 0 colamp_buffer
COUTR outr 0 5p
COUTS outs 0 5p
XPIX bus row pd 0 colamp_pixelbus
IPH pd 0 dc 0 ac 0

* LEAKAGE BALANCE
* A copy of the 63 off pixels on its own 1.0 V source measures the bus leakage, and IBAL returns
* that current to the bus so the linearised integrator sits at its level.
IBAL 0 bus dc 0
VLEAKCOPY leakcopy 0 1.0
XLEAKCOPY1 leakcopy 0 colamp_offpixels9
XLEAKCOPY2 leakcopy 0 colamp_offpixels9
XLEAKCOPY3 leakcopy 0 colamp_offpixels9
XLEAKCOPY4 leakcopy 0 colamp_offpixels9
XLEAKCOPY5 leakcopy 0 colamp_offpixels9
XLEAKCOPY6 leakcopy 0 colamp_offpixels9
XLEAKCOPY7 leakcopy 0 colamp_offpixels9

* SUBTHRESHOLD REPLICAS
* Same devices as S0 and S01, with 10 mV across at the levels their sources sit at, vref and vref2.
VREPS0 reps0 0 1.0
VREPD0 repd0 0 1.01
VREPG0 repg0 0 0
XREP0 repd0 repg0 reps0 0 sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u
VREPD1 repd1 vref2 0.01
VREPG1 repg1 0 0
XREP1 repd1 repg1 vref2 0 sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
