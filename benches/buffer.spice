colamp_buffer level shift, gain, settling into 5 pF and supply current
.options method=gear reltol=1e-4
.csparam vddc={vdd}

* SUPPLIES AND BIAS
Vddb vddb 0 {vdd}
Vdda vdda 0 {vdd}
Vddh vddh 0 {vdd}
Vref vref 0 1.0
Ibias 0 ibias 2u
Xbias ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vddb 0 colamp_bias

* FOLLOWER STEPPED BETWEEN 0.5 V AND 1.5 V
Vstep srca 0 dc 0.5 ac 0 pwl(0 0.5 1u 0.5 1.01u 1.5 6u 1.5 6.01u 0.5)
Rsrca srca ina 1k
Xbufa ina outa vbpf vdda 0 colamp_buffer
Cla outa 0 5p

* FOLLOWER HELD AT 1.75 V, THE TOP OF VREF2
Vhigh srch 0 dc 1.75 ac 0
Rsrch srch inh 1k
Xbufh inh outh vbpf vddh 0 colamp_buffer
Clh outh 0 5p

.control
set noaskquit
save v(ina) v(outa) v(inh) v(outh) i(vdda) i(vddh)
op
let buf_shift_lo_v = v(outa) - v(ina)
let buf_shift_hi_v = v(outh) - v(inh)
let buf_out_hi_v = v(outh)
let buf_headroom_v = $&vddc - v(outh)
let buf_idd_lo_ua = -i(vdda)*1e6
let buf_idd_hi_ua = -i(vddh)*1e6
print buf_shift_lo_v buf_shift_hi_v buf_out_hi_v buf_headroom_v buf_idd_lo_ua buf_idd_hi_ua

alter vstep acmag=1
alter vhigh acmag=1
ac dec 10 100 100meg
let glo = mag(v(outa)/v(ina))
let ghi = mag(v(outh)/v(inh))
meas ac buf_gain_lo find glo at=1k
meas ac buf_gain_hi find ghi at=1k
alter vstep acmag=0
alter vhigh acmag=0

* The output rises by slewing on the 8 uA source, and falls through the follower.
tran 2n 11u
meas tran final_up find v(outa) at=5.9u
meas tran final_down find v(outa) at=10.9u
let err_up = abs(v(outa) - final_up)
let err_down = abs(v(outa) - final_down)
meas tran settled_up when err_up=1m fall=last from=1u to=6u
meas tran settled_down when err_down=1m fall=last from=6u to=11u
let buf_settle_rise_us = (settled_up - 1u)*1e6
let buf_settle_fall_us = (settled_down - 6u)*1e6
print buf_settle_rise_us buf_settle_fall_us
.endc
.end
