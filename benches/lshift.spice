colamp_lshift delay and static current

* SUPPLIES
* The driving cell has its own supply, so Vddd and Vdd carry the shifter's current alone.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vlogic vlogic 0 {vddd}
Vss vss 0 0

* STIMULUS
* Two pulses: the first settles the latch from an unknown start, the second is measured.
Vstim stim 0 PULSE(0 {vddd} 20n 0.5n 0.5n 200n 400n)
Rstim stim stimr 1k
Xdrive in stimr vlogic vss sg13g2_buf_2

* DEVICE UNDER TEST
Xshift in out outb vddd vdd vss colamp_lshift

* LOAD
* Each output carries the gates of a hold switch, about 30 fF.
Cout out vss 30f
Coutb outb vss 30f

.csparam vddc={vdd}
.csparam vdddc={vddd}

.control
tran 0.05n 1000n

* DELAYS, SECOND PULSE
let hin = 0.5*$&vdddc
let hout = 0.5*$&vddc
meas tran out_rise trig v(in) val=$&hin rise=1 td=400n targ v(out) val=$&hout rise=1 td=400n
meas tran outb_fall trig v(in) val=$&hin rise=1 td=400n targ v(outb) val=$&hout fall=1 td=400n
meas tran out_fall trig v(in) val=$&hin fall=1 td=400n targ v(out) val=$&hout fall=1 td=400n
meas tran outb_rise trig v(in) val=$&hin fall=1 td=400n targ v(outb) val=$&hout rise=1 td=400n
let rise_ns = 1e9*max(out_rise, outb_fall)
let fall_ns = 1e9*max(out_fall, outb_rise)
echo "lshift_rise_ns = $&rise_ns"
echo "lshift_fall_ns = $&fall_ns"

* STATIC CURRENT, INPUT HIGH THEN LOW
let isupply = -(i(Vdd) + i(Vddd))
meas tran ihigh avg isupply from=550n to=615n
meas tran ilow avg isupply from=900n to=1000n
let static_na = 1e9*max(abs(ihigh), abs(ilow))
echo "lshift_static_na = $&static_na"
.endc

.end
