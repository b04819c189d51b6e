wisp-colamp model_back: SC amplifier, hold branches and followers for the channel model
.include $ROOT/build/phases/model_back.spice
.include $ROOT/benches/phasebuf.spice
.include $ROOT/benches/clock.spice
.include $ROOT/build/seq/timing.spice
.include $ROOT/cells/colamp_scamp.spice

* SUPPLIES, REFERENCE AND BIAS
VDD vddsrc 0 pwl(0 0 1u {vdd})
RDD vddsrc vdd 10
VDDD vdddsrc 0 pwl(0 0 1u {vddd})
RDDD vdddsrc vddd 10
VREF vrefsrc 0 pwl(0 0 1u 1.0)
RREF vrefsrc vref 100
IBIAS vdd ibias pwl(0 0 1u 2u)
RBIAS vdd ibias 1G
XBIAS ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vdd 0 colamp_bias

* RECORDED PHASES AND LEVEL SHIFTERS
XPH s0_q s01_q s1_q shr_q shs_q mc_q park_q 0 colamp_phases
XBUF s0_q s01_q s1_q shr_q shs_q mc_q park_q s0 s01 s1 shr shs mc park vddd 0 colamp_phasebuf
XLS0 s0 s0h s0hb vddd vdd 0 colamp_lshift
XLS01 s01 s01h s01hb vddd vdd 0 colamp_lshift
XLSHR shr shrh shrhb vddd vdd 0 colamp_lshift
XLSHS shs shsh shshb vddd vdd 0 colamp_lshift
XLPARK park parkh parkhb vddd vdd 0 colamp_lshift

* BACK END OF THE CHANNEL
XSC intout vref vref2 scout s01h s01hb parkh parkhb s0h s0hb vbp2 vdd 0 colamp_scamp
XCDS scout holdr holds shrh shrhb shsh shshb vdd 0 colamp_cds
XBUFR holdr outr vbpf vdd 0 colamp_buffer
XBUFS holds outs vbpf vdd 0 colamp_buffer
COUTR outr 0 5p
COUTS outs 0 5p
Cwsc scout 0 5f
Cwbp2 vbp2 0 10f
Cwbpf vbpf 0 10f

* INTEGRATOR OUTPUT
* A bench source stands for OTA1's output. Read 0 flushes and read 1 is dark, with a step of
* vpre inside its pre-window that returns a D before SHR. Reads 2 and 3 step by vsig and
* 2 vsig when S1 would rise, and return when the next read starts, so the source ignores the
* pixel reset. Edges take 20 ns, so the SC output shows OTA2's own settling. S0 falls twice a
* read, so read k's S0_END is S0's fall number 2k + 1.
.param tfirst = {1.5*tclk}
.param tread = {(seq_last+1)*tclk}
.param vpre = 0.1
.param vsig = 0.25
.param tedge = 20n
.func at(k, cycle) {tfirst + k*tread + (cycle+0.5)*tclk}
VINT intsrc 0 pwl(0 0 1u 1.0
+ {at(1, seq_zero1_end+seq_d)} 1.0 {at(1, seq_zero1_end+seq_d)+tedge} {1.0+vpre}
+ {at(1, seq_zero1_end+3*seq_d)} {1.0+vpre} {at(1, seq_zero1_end+3*seq_d)+tedge} 1.0
+ {at(2, seq_s1_start)} 1.0 {at(2, seq_s1_start)+tedge} {1.0+vsig}
+ {at(3, -0.5)} {1.0+vsig} {at(3, -0.5)+tedge} 1.0
+ {at(3, seq_s1_start)} 1.0 {at(3, seq_s1_start)+tedge} {1.0+2*vsig})
RINT intsrc intout 100
Cwint intout 0 5f

.csparam tclks = {tclk}
.csparam tstop = {tfirst+4*tread}
.csparam vprev = {vpre}
.csparam vsigv = {vsig}
.csparam vsig2 = {2*vsig}
.control
save v(scout) v(holdr) v(holds) v(outr) v(outs) v(s0) v(intout)
tran 10n $&tstop 0 20n uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran fall4 when v(s0)=0.5 fall=7
write model_back.raw v(scout) v(holdr) v(holds) v(outr) v(outs) v(intout)
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4" > model_back.params
echo "tclk_s = $&tclks" >> model_back.params
echo "pre_step_v = $&vprev" >> model_back.params
echo "signal_step_v = 0 0 $&vsigv $&vsig2" >> model_back.params
.endc
.end
