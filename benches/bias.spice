colamp_bias currents into its real loads, vref2 and own supply current

* SUPPLIES AND BIAS
Vddb vddb 0 {vdd}
Vref vref 0 1.0
Ibias 0 ibias 2u
Xbias ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vddb 0 colamp_bias

* LOADS AT THEIR LEVELS
Vdd1 vdd1 0 {vdd}
* OTA1 in reset, S0 closed
Xint1 out1 vref out1 0 vdd1 vdd1 0 vbp1 vdd1 0 colamp_integrator
Vdd2 vdd2 0 {vdd}
Vcm2 inp2 0 1.7
Xota2 inp2 out2 out2 vbp2 vdd2 0 colamp_ota
Vddf vddf 0 {vdd}
Vins ins 0 0.5
Vinr inr 0 1.7
Xbufs ins outs vbpf vddf 0 colamp_buffer
Xbufr inr outr vbpf vddf 0 colamp_buffer
Vddr vddr 0 {vdd}
Vrow row 0 {vdd}
XMrow row vbn vss0 0 sg13_hv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
Vss0 vss0 0 0

.control
set noaskquit
op
let i_ota1_ua = -i(vdd1)*1e6
let i_ota2_ua = -i(vdd2)*1e6
let i_buf_ua = -i(vddf)*1e6/2
let i_vbn_ua = i(vss0)*1e6
let vref2_v = v(vref2)
let vref2_step_v = v(vref2) - v(vref)
let bias_idd_ua = -i(vddb)*1e6 + 2
print i_ota1_ua i_ota2_ua i_buf_ua i_vbn_ua vref2_v vref2_step_v bias_idd_ua
.endc
.end
