.subckt colamp_channel bus vref ibias s0 s01 s1 shr shs mc park outr outs row vdd vddd vss

* PHASE LEVEL SHIFTERS
XLS0 s0 s0h s0hb vddd vdd vss colamp_lshift
XLS01 s01 s01h s01hb vddd vdd vss colamp_lshift
XLS1 s1 s1h s1hb vddd vdd vss colamp_lshift
XLSHR shr shrh shrhb vddd vdd vss colamp_lshift
XLSHS shs shsh shshb vddd vdd vss colamp_lshift
XLMC mc mch mchb vddd vdd vss colamp_lshift
XLPARK park parkh parkhb vddd vdd vss colamp_lshift

* BIAS AND ROW DRIVE
XBIAS ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vdd vss colamp_bias
XROW s1h row vbn vdd vss colamp_rowdrv

* SIGNAL PATH
XINT bus vref intout mch mchb s0h s0hb vbp1 vdd vss colamp_integrator
XSC intout vref vref2 scout s01h s01hb parkh parkhb s0h s0hb vbp2 vdd vss colamp_scamp
XCDS scout holdr holds shrh shrhb shsh shshb vdd vss colamp_cds
XBUFR holdr outr vbpf vdd vss colamp_buffer
XBUFS holds outs vbpf vdd vss colamp_buffer

* BLACK-SUN DETECTOR
XSUN intout vtriph vtripl mch mchb s0h parkh shsh holdr holds vbpf vdd vss colamp_sun

* WIRE LOADS
Cwint intout vss 5f ; integrator to C3
Cwsc scout vss 5f ; SC amplifier to the CDS branches
Cwbp1 vbp1 vss 10f ; bias lines run the column height
Cwbp2 vbp2 vss 10f
Cwbpf vbpf vss 10f
Cwvbn vbn vss 10f
Cwtriph vtriph vss 5f ; trip taps from the vref2 string
Cwtripl vtripl vss 5f
Cwsun intout vss 3f ; integrator output to the detector
Cwfr holdr vss 2f ; holds to the force switches
Cwfs holds vss 2f
Cws0 s0h vss 5f ; phase lines from the shifters
Cws0b s0hb vss 5f
Cws01 s01h vss 5f
Cws01b s01hb vss 5f
Cwshr shrh vss 5f
Cwshrb shrhb vss 5f
Cwshs shsh vss 5f
Cwshsb shshb vss 5f
Cwmc mch vss 5f
Cwmcb mchb vss 5f
Cwpark parkh vss 5f
Cwparkb parkhb vss 5f
.ends colamp_channel
