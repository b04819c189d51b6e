colamp_sun trip levels, forced holds, clear, supply current and off leakage
.include $ROOT/benches/clock.spice
.include $ROOT/build/seq/timing.spice

* SUPPLIES, REFERENCE AND BIAS
* The detector and its leakage copy have their own supplies, so each current is measured alone.
VDD vdd 0 {vdd}
VDDSUN vddsun 0 {vdd}
VDDLEAK vddleak 0 {vdd}
VREFSRC vrefsrc 0 1.0
RREF vrefsrc vref 100
IBIAS vdd ibias 2u
XBIAS ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vdd 0 colamp_bias

* READ TIMES
* Four reads of the sequencer's length: 1 high range and 2 low range with the input ramped through the
* trip level before the second zero, 3 high range and 4 low range with the largest leakage ramp and a
* full-scale step after park falls. An idle gap with S0 closed and park low follows read 1.
.param tread = {(seq_last+1)*tclk}
.param tgap = 10u
.param t1 = 2u
.param t2 = {t1+tread+tgap}
.param t3 = {t2+tread}
.param t4 = {t3+tread}
.param tstop = {t4+tread}
.func tk(k, cycle) {k + cycle*tclk}
.param redge = 10n

* PHASES ON VDD
VS0 s0src 0 pwl(0 {vdd} {tk(t1,seq_s0_end)} {vdd} {tk(t1,seq_s0_end)+redge} 0
+ {t1+tread} 0 {t1+tread+redge} {vdd} {tk(t2,seq_s0_end)} {vdd} {tk(t2,seq_s0_end)+redge} 0
+ {t3} 0 {t3+redge} {vdd} {tk(t3,seq_s0_end)} {vdd} {tk(t3,seq_s0_end)+redge} 0
+ {t4} 0 {t4+redge} {vdd} {tk(t4,seq_s0_end)} {vdd} {tk(t4,seq_s0_end)+redge} 0)
VPARK parksrc 0 pwl(0 0
+ {tk(t1,seq_park_start)} 0 {tk(t1,seq_park_start)+redge} {vdd} {tk(t1,seq_park_end)} {vdd} {tk(t1,seq_park_end)+redge} 0
+ {tk(t2,seq_park_start)} 0 {tk(t2,seq_park_start)+redge} {vdd} {tk(t2,seq_park_end)} {vdd} {tk(t2,seq_park_end)+redge} 0
+ {tk(t3,seq_park_start)} 0 {tk(t3,seq_park_start)+redge} {vdd} {tk(t3,seq_park_end)} {vdd} {tk(t3,seq_park_end)+redge} 0
+ {tk(t4,seq_park_start)} 0 {tk(t4,seq_park_start)+redge} {vdd} {tk(t4,seq_park_end)} {vdd} {tk(t4,seq_park_end)+redge} 0)
VSHR shrsrc 0 pwl(0 0
+ {tk(t1,seq_shr_start)} 0 {tk(t1,seq_shr_start)+redge} {vdd} {tk(t1,seq_shr_end)} {vdd} {tk(t1,seq_shr_end)+redge} 0
+ {tk(t2,seq_shr_start)} 0 {tk(t2,seq_shr_start)+redge} {vdd} {tk(t2,seq_shr_end)} {vdd} {tk(t2,seq_shr_end)+redge} 0
+ {tk(t3,seq_shr_start)} 0 {tk(t3,seq_shr_start)+redge} {vdd} {tk(t3,seq_shr_end)} {vdd} {tk(t3,seq_shr_end)+redge} 0
+ {tk(t4,seq_shr_start)} 0 {tk(t4,seq_shr_start)+redge} {vdd} {tk(t4,seq_shr_end)} {vdd} {tk(t4,seq_shr_end)+redge} 0)
VSHS shssrc 0 pwl(0 0
+ {tk(t1,seq_shs_start)} 0 {tk(t1,seq_shs_start)+redge} {vdd} {tk(t1,seq_shs_end)} {vdd} {tk(t1,seq_shs_end)+redge} 0
+ {tk(t2,seq_shs_start)} 0 {tk(t2,seq_shs_start)+redge} {vdd} {tk(t2,seq_shs_end)} {vdd} {tk(t2,seq_shs_end)+redge} 0
+ {tk(t3,seq_shs_start)} 0 {tk(t3,seq_shs_start)+redge} {vdd} {tk(t3,seq_shs_end)} {vdd} {tk(t3,seq_shs_end)+redge} 0
+ {tk(t4,seq_shs_start)} 0 {tk(t4,seq_shs_start)+redge} {vdd} {tk(t4,seq_shs_end)} {vdd} {tk(t4,seq_shs_end)+redge} 0)
VSHRB shrbsrc 0 pwl(0 {vdd}
+ {tk(t1,seq_shr_start)} {vdd} {tk(t1,seq_shr_start)+redge} 0 {tk(t1,seq_shr_end)} 0 {tk(t1,seq_shr_end)+redge} {vdd}
+ {tk(t2,seq_shr_start)} {vdd} {tk(t2,seq_shr_start)+redge} 0 {tk(t2,seq_shr_end)} 0 {tk(t2,seq_shr_end)+redge} {vdd}
+ {tk(t3,seq_shr_start)} {vdd} {tk(t3,seq_shr_start)+redge} 0 {tk(t3,seq_shr_end)} 0 {tk(t3,seq_shr_end)+redge} {vdd}
+ {tk(t4,seq_shr_start)} {vdd} {tk(t4,seq_shr_start)+redge} 0 {tk(t4,seq_shr_end)} 0 {tk(t4,seq_shr_end)+redge} {vdd})
VSHSB shsbsrc 0 pwl(0 {vdd}
+ {tk(t1,seq_shs_start)} {vdd} {tk(t1,seq_shs_start)+redge} 0 {tk(t1,seq_shs_end)} 0 {tk(t1,seq_shs_end)+redge} {vdd}
+ {tk(t2,seq_shs_start)} {vdd} {tk(t2,seq_shs_start)+redge} 0 {tk(t2,seq_shs_end)} 0 {tk(t2,seq_shs_end)+redge} {vdd}
+ {tk(t3,seq_shs_start)} {vdd} {tk(t3,seq_shs_start)+redge} 0 {tk(t3,seq_shs_end)} 0 {tk(t3,seq_shs_end)+redge} {vdd}
+ {tk(t4,seq_shs_start)} {vdd} {tk(t4,seq_shs_start)+redge} 0 {tk(t4,seq_shs_end)} 0 {tk(t4,seq_shs_end)+redge} {vdd})
VMC mcsrc 0 pwl(0 0 {t2} 0 {t2+redge} {vdd} {t3} {vdd} {t3+redge} 0 {t4} 0 {t4+redge} {vdd})
VMCB mcbsrc 0 pwl(0 {vdd} {t2} {vdd} {t2+redge} 0 {t3} 0 {t3+redge} {vdd} {t4} {vdd} {t4+redge} 0)
RS0 s0src s0 1k
RPARK parksrc park 1k
RSHR shrsrc shr 1k
RSHS shssrc shs 1k
RSHRB shrbsrc shrb 1k
RSHSB shsbsrc shsb 1k
RMC mcsrc mc 1k
RMCB mcbsrc mcb 1k
CS0 s0 0 5f
CPARK park 0 5f
CSHR shr 0 5f
CSHS shs 0 5f
CSHRB shrb 0 5f
CSHSB shsb 0 5f
CMC mc 0 5f
CMCB mcb 0 5f

* INTEGRATOR OUTPUT
* Reads 1 and 2 ramp 0.35 V across the trip level, about 18 mV/us, and rail once park has fallen. Reads 3
* and 4 are dark reads under 0.8 nA from another row, which ramps C1 and C1 + C2 at the fast corner's
* density by 0.79 V and 0.198 V over the pre-window and goes on through the signal window.
.param vlowh = 0.75
.param vlowl = 0.2
.param vspan = 0.35
.param vleakh = 0.79
.param vleakl = 0.198
.param tramp0 = {seq_s0_end*tclk+2u}
.param tramp1 = {seq_park_end*tclk-1u}
.param trampend = {seq_shs_end*tclk}
.param rampend = {(seq_shs_end-seq_s0_end)/(seq_park_end-seq_s0_end)}
VIN insrc 0 pwl(0 1.0
+ {tk(t1,seq_s0_end)} 1.0 {t1+tramp0} {1.0+vlowh} {t1+tramp1} {1.0+vlowh+vspan}
+ {tk(t1,seq_park_end)+1u} 2.8 {t1+tread} 2.8 {t1+tread+0.5u} 1.0
+ {tk(t2,seq_s0_end)} 1.0 {t2+tramp0} {1.0+vlowl} {t2+tramp1} {1.0+vlowl+vspan}
+ {tk(t2,seq_park_end)+1u} 2.8 {t2+tread} 2.8 {t2+tread+0.5u} 1.0
+ {tk(t3,seq_s0_end)} 1.0 {t3+trampend} {1.0+vleakh*rampend} {t3+tread} {1.0+vleakh*rampend} {t3+tread+0.5u} 1.0
+ {tk(t4,seq_s0_end)} 1.0 {t4+trampend} {1.0+vleakl*rampend})
RIN insrc in 1k
CIN in 0 5f

* HOLDS
* The CDS branches sample 1.8 V from a 5 kohm source, about the SC amplifier's output. That is the
* farthest the signal hold must be pulled in the six cycles to the valid output.
VSC scsrc 0 1.8
RSC scsrc scout 5k
XCDS scout holdr holds shr shrb shs shsb vdd 0 colamp_cds

* DETECTOR
XSUN in vtriph vtripl mc mcb s0 park shs holdr holds vbpf vddsun 0 colamp_sun

* OFF LEAKAGE
* A second detector with the clear held on has both force switches off. The holds sit at the ends of
* the SC amplifier's swing that give each switch its largest voltage.
VLEAKR leakr 0 0.2
VLEAKS leaks 0 1.8
VOFFH offh 0 {vdd}
VOFFL offl 0 0
XLEAK vref vtriph vtripl offl offh offh offh offl leakr leaks vbpf vddleak 0 colamp_sun

.csparam tclks = {tclk}
.csparam t1s = {t1}
.csparam t2s = {t2}
.csparam t3s = {t3}
.csparam t4s = {t4}
.csparam treads = {tread}
.csparam tgaps = {tgap}
.csparam tstops = {tstop}
.csparam vdds = {vdd}
.csparam parkend = {seq_park_end}
.csparam s0end = {seq_s0_end}
.csparam valid = {seq_valid_start}
.csparam parkstart = {seq_park_start}

.control
set noaskquit
save v(in) v(vref) v(holdr) v(holds) v(xsun.cmp) v(xsun.flag) i(vddsun) i(vleakr) i(vleaks) i(vddleak)
tran 10n $&tstops 0 20n

* TRIP LEVELS ABOVE VREF
let half = vdds/2
let vin_above_ref = v(in) - v(vref)
let w1 = t1s + s0end*tclks
let w1e = t1s + parkend*tclks
let w2 = t2s + s0end*tclks
let w2e = t2s + parkend*tclks
meas tran trip_high_v find vin_above_ref when v(xsun.cmp)=$&half fall=1 from=$&w1 to=$&w1e
meas tran trip_low_v find vin_above_ref when v(xsun.cmp)=$&half fall=1 from=$&w2 to=$&w2e

* FORCED HOLDS AT THE VALID OUTPUT
let v1 = t1s + valid*tclks
let v2 = t2s + valid*tclks
meas tran force_holdr_v find v(holdr) at=$&v1
meas tran force_holds_v find v(holds) at=$&v1
meas tran force_holdr_v find v(holdr) at=$&v2
meas tran force_holds_v find v(holds) at=$&v2

* CLEAR
* The flag is read at the end of the idle gap, S0 alone closed since read 1 ended, and again at the end
* of the clear of read 2.
let g = t1s + treads + tgaps - 0.1u
let c2 = t2s + s0end*tclks - 0.1u
meas tran flag_s0_alone_v find v(xsun.flag) at=$&g
meas tran flag_s0_park_v find v(xsun.flag) at=$&c2

* UNFORCED DARK READS UNDER 0.8 NA FROM ANOTHER ROW
let v3 = t3s + valid*tclks
let v4 = t4s + valid*tclks
meas tran unforced_holdr_v find v(holdr) at=$&v3
meas tran unforced_holds_v find v(holds) at=$&v3
meas tran unforced_holdr_v find v(holdr) at=$&v4
meas tran unforced_holds_v find v(holds) at=$&v4

* SUPPLY CURRENT, IDLE AND TRIPPED
let i3a = t3s + (parkend-20)*tclks
let i3b = t3s + (parkend-2)*tclks
let i1a = t1s + (parkend-8)*tclks
let i1b = t1s + (parkend-2)*tclks
meas tran idd_idle_a avg i(vddsun) from=$&i3a to=$&i3b
meas tran idd_tripped_a avg i(vddsun) from=$&i1a to=$&i1b
let sun_idd_ua = -idd_idle_a*1e6
let sun_idd_tripped_ua = -idd_tripped_a*1e6
print sun_idd_ua sun_idd_tripped_ua

* OFF-SWITCH DROOP OVER 10 US ON 1 PF
* Positive moves the hold up.
let la = tstops - 5u
meas tran leak_holdr_a avg i(vleakr) from=$&la to=$&tstops
meas tran leak_holds_a avg i(vleaks) from=$&la to=$&tstops
let droop_holdr_mv = leak_holdr_a*10e-6/1e-12*1e3
let droop_holds_mv = leak_holds_a*10e-6/1e-12*1e3
print droop_holdr_mv droop_holds_mv
.endc
.end
