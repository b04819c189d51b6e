wisp-colamp model_int: pixel transfers into the integrator in both ranges for the channel model
.include $ROOT/benches/pixel.spice
.include $ROOT/benches/clock.spice
.include $ROOT/build/seq/timing.spice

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

* TIMELINE OF ONE RANGE, FROM S0 OPENING
* A first row pulse brings the photodiode to the bus level, as a previous read would. A dark pulse
* then gives the access transistor's residue, four lit pulses give the transfer steps, and a bench
* source draws one more charge straight from the bus for the loop time constant. The last flat,
* 4.25 us long, gives the leakage ramp. S1 is high as long as in a read.
.param ts1 = {(seq_s1_end-seq_s1_start)*tclk}
.param tflush = 4u
.param tstep = 5u
.param tprobe = {tflush+6*tstep}
.param tend = {tprobe+7u}
.param topen1 = 4u
.param topen2 = {topen1+tend+4u}
.param qhigh = 3e-15
.param qlow = 12e-15
.param tlight = 0.5u

* PHASES, 1.2 V, THROUGH THE LEVEL SHIFTERS
VS0 s0src 0 pwl(0 {vddd} {topen1} {vddd} {topen1+1n} 0 {topen1+tend} 0 {topen1+tend+1n} {vddd}
+ {topen2} {vddd} {topen2+1n} 0)
RS0 s0src s0 50
VMC mcsrc 0 pwl(0 0 {topen1+tend+1u} 0 {topen1+tend+1u+1n} {vddd})
RMC mcsrc mc 50
VS1 s1src 0 pwl(0 0
+ {topen1+tflush} 0 {topen1+tflush+1n} {vddd} {topen1+tflush+ts1} {vddd} {topen1+tflush+ts1+1n} 0
+ {topen1+tflush+tstep} 0 {topen1+tflush+tstep+1n} {vddd} {topen1+tflush+tstep+ts1} {vddd} {topen1+tflush+tstep+ts1+1n} 0
+ {topen1+tflush+2*tstep} 0 {topen1+tflush+2*tstep+1n} {vddd} {topen1+tflush+2*tstep+ts1} {vddd} {topen1+tflush+2*tstep+ts1+1n} 0
+ {topen1+tflush+3*tstep} 0 {topen1+tflush+3*tstep+1n} {vddd} {topen1+tflush+3*tstep+ts1} {vddd} {topen1+tflush+3*tstep+ts1+1n} 0
+ {topen1+tflush+4*tstep} 0 {topen1+tflush+4*tstep+1n} {vddd} {topen1+tflush+4*tstep+ts1} {vddd} {topen1+tflush+4*tstep+ts1+1n} 0
+ {topen1+tflush+5*tstep} 0 {topen1+tflush+5*tstep+1n} {vddd} {topen1+tflush+5*tstep+ts1} {vddd} {topen1+tflush+5*tstep+ts1+1n} 0
+ {topen2+tflush} 0 {topen2+tflush+1n} {vddd} {topen2+tflush+ts1} {vddd} {topen2+tflush+ts1+1n} 0
+ {topen2+tflush+tstep} 0 {topen2+tflush+tstep+1n} {vddd} {topen2+tflush+tstep+ts1} {vddd} {topen2+tflush+tstep+ts1+1n} 0
+ {topen2+tflush+2*tstep} 0 {topen2+tflush+2*tstep+1n} {vddd} {topen2+tflush+2*tstep+ts1} {vddd} {topen2+tflush+2*tstep+ts1+1n} 0
+ {topen2+tflush+3*tstep} 0 {topen2+tflush+3*tstep+1n} {vddd} {topen2+tflush+3*tstep+ts1} {vddd} {topen2+tflush+3*tstep+ts1+1n} 0
+ {topen2+tflush+4*tstep} 0 {topen2+tflush+4*tstep+1n} {vddd} {topen2+tflush+4*tstep+ts1} {vddd} {topen2+tflush+4*tstep+ts1+1n} 0
+ {topen2+tflush+5*tstep} 0 {topen2+tflush+5*tstep+1n} {vddd} {topen2+tflush+5*tstep+ts1} {vddd} {topen2+tflush+5*tstep+ts1+1n} 0)
RS1 s1src s1 50
Cws0 s0 0 3f
Cwmc mc 0 3f
Cws1 s1 0 3f
XLS0 s0 s0h s0hb vddd vdd 0 colamp_lshift
XLMC mc mch mchb vddd vdd 0 colamp_lshift
XLS1 s1 s1h s1hb vddd vdd 0 colamp_lshift
XROW s1h row vbn vdd 0 colamp_rowdrv

* INTEGRATOR ON THE BENCH COLUMN
XINT bus vref intout mch mchb s0h s0hb vbp1 vdd 0 colamp_integrator
Cwint intout 0 5f
CC3 intout 0 200f ; the 16 C3 units of the SC amplifier
VOFFPD offpd 0 0
XPIX bus row pd offpd 0 colamp_column
.ic v(pd)=1.0

* LIGHT BEFORE EACH LIT PULSE, AND THE BENCH CHARGE
IPH pd 0 pwl(0 0
+ {topen1+tflush+2*tstep-2u} 0 {topen1+tflush+2*tstep-2u+1n} {qhigh/tlight} {topen1+tflush+2*tstep-1.5u} {qhigh/tlight} {topen1+tflush+2*tstep-1.5u+1n} 0
+ {topen1+tflush+3*tstep-2u} 0 {topen1+tflush+3*tstep-2u+1n} {qhigh/tlight} {topen1+tflush+3*tstep-1.5u} {qhigh/tlight} {topen1+tflush+3*tstep-1.5u+1n} 0
+ {topen1+tflush+4*tstep-2u} 0 {topen1+tflush+4*tstep-2u+1n} {qhigh/tlight} {topen1+tflush+4*tstep-1.5u} {qhigh/tlight} {topen1+tflush+4*tstep-1.5u+1n} 0
+ {topen1+tflush+5*tstep-2u} 0 {topen1+tflush+5*tstep-2u+1n} {qhigh/tlight} {topen1+tflush+5*tstep-1.5u} {qhigh/tlight} {topen1+tflush+5*tstep-1.5u+1n} 0
+ {topen2+tflush+2*tstep-2u} 0 {topen2+tflush+2*tstep-2u+1n} {qlow/tlight} {topen2+tflush+2*tstep-1.5u} {qlow/tlight} {topen2+tflush+2*tstep-1.5u+1n} 0
+ {topen2+tflush+3*tstep-2u} 0 {topen2+tflush+3*tstep-2u+1n} {qlow/tlight} {topen2+tflush+3*tstep-1.5u} {qlow/tlight} {topen2+tflush+3*tstep-1.5u+1n} 0
+ {topen2+tflush+4*tstep-2u} 0 {topen2+tflush+4*tstep-2u+1n} {qlow/tlight} {topen2+tflush+4*tstep-1.5u} {qlow/tlight} {topen2+tflush+4*tstep-1.5u+1n} 0
+ {topen2+tflush+5*tstep-2u} 0 {topen2+tflush+5*tstep-2u+1n} {qlow/tlight} {topen2+tflush+5*tstep-1.5u} {qlow/tlight} {topen2+tflush+5*tstep-1.5u+1n} 0)
.param tq = 0.25u
IQ bus 0 pwl(0 0
+ {topen1+tprobe} 0 {topen1+tprobe+1n} {qhigh/tq} {topen1+tprobe+tq} {qhigh/tq} {topen1+tprobe+tq+1n} 0
+ {topen2+tprobe} 0 {topen2+tprobe+1n} {qlow/tq} {topen2+tprobe+tq} {qlow/tq} {topen2+tprobe+tq+1n} 0)

.csparam tstop = {topen2+tend}
.csparam qh = {qhigh}
.csparam ql = {qlow}
.csparam to1 = {topen1}
.csparam to2 = {topen2}
.csparam td = {tflush}
.csparam ts = {tstep}
.csparam tsone = {ts1}
.csparam tp = {tprobe}
.csparam tql = {tq}
.csparam te = {tend}
.control
save v(intout)
tran 10n $&tstop 0 20n uic
write model_int.raw v(intout)
echo "step_charge_c = $&qh $&ql" > model_int.params
echo "s0_open_s = $&to1 $&to2" >> model_int.params
echo "first_pulse_s = $&td" >> model_int.params
echo "pulse_spacing_s = $&ts" >> model_int.params
echo "pulse_length_s = $&tsone" >> model_int.params
echo "probe_s = $&tp" >> model_int.params
echo "probe_length_s = $&tql" >> model_int.params
echo "range_length_s = $&te" >> model_int.params
.endc
.end
