colamp_ota loop gain, noise and input capacitance with colamp_bias

* SUPPLIES AND BIAS
Vddb vddb 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vref vref 0 1.0
Ibias 0 ibias 2u
Xbias ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vddb 0 colamp_bias

* OTA1 UNITY FEEDBACK INTO 1 PF
Vcm1 inp1 0 1.0
Xota1 inp1 fb1 out1 vbp1 vdd1 0 colamp_ota
Vprobe1 fb1 out1 dc 0 ac 0
Iinj1 0 out1 dc 0 ac 0
Cload1 out1 0 1p

* OTA2 UNITY FEEDBACK INTO 1.2 PF
Vcm2 inp2 0 1.7
Xota2 inp2 fb2 out2 vbp2 vdd2 0 colamp_ota
Vprobe2 fb2 out2 dc 0 ac 0
Iinj2 0 out2 dc 0 ac 0
Cload2 out2 0 1.2p

* OTA1 AS THE HIGH-RANGE INTEGRATOR
* The bus and C1 set the feedback factor to 0.032 with the OTA's own input. A 1 Tohm
* resistor closes the loop at DC only, so the bus sits at the reset level.
Vdd3 vdd3 0 {vdd}
Xota3 inp1 bus out3 vbp1 vdd3 0 colamp_ota
Cbus bus 0 0.66p
C1 bus out3 25f
Rdc bus out3 1t
Cload3 out3 0 0.3p
Iq 0 bus dc 0 ac 0

.control
set noaskquit
op
let ota1_idd = -i(vdd1)*1e6
let ota2_idd = -i(vdd2)*1e6
let op1 = v(out1)
let op2 = v(out2)
let op3 = v(out3)
echo "ota1_idd_ua = $&ota1_idd"
echo "ota2_idd_ua = $&ota2_idd"
echo "ota1_out_v = $&op1"
echo "ota2_out_v = $&op2"
echo "ota1_integrator_out_v = $&op3"

* INPUT-REFERRED NOISE OF OTA1
alter vcm1 acmag=1
noise v(out1) vcm1 dec 20 10 10meg
setplot noise1
let vn = inoise_spectrum*1e9
let n1k = vn[40]
let n100k = vn[80]
echo "ota1_noise_1k_nv = $&n1k"
echo "ota1_noise_100k_nv = $&n100k"
alter vcm1 acmag=0

* Middlebrook double injection, voltage then current, at each probe
alter vprobe1 acmag=1
ac dec 40 1 1g
set run1 = $curplot
alter vprobe1 acmag=0
alter iinj1 acmag=1
ac dec 40 1 1g
set run2 = $curplot
alter iinj1 acmag=0
alter vprobe2 acmag=1
ac dec 40 1 1g
set run3 = $curplot
alter vprobe2 acmag=0
alter iinj2 acmag=1
ac dec 40 1 1g
alter iinj2 acmag=0

let tv1 = -{$run1}.v(out1)/{$run1}.v(fb1)
let iy1 = -{$run2}.i(vprobe1)
let ti1 = (1 - iy1)/iy1
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -{$run3}.v(out2)/{$run3}.v(fb2)
let iy2 = -i(vprobe2)
let ti2 = (1 - iy2)/iy2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let t1mag = mag(t1)
let t2mag = mag(t2)

let fmhz = frequency/1e6
let gbw1 = t1mag*fmhz
let gbw2 = t2mag*fmhz
let pm1 = 180 + t1ph
let pm2 = 180 + t2ph
meas ac ota1_gain_db find t1db at=1
meas ac ota1_gbw_mhz find gbw1 at=100k
meas ac ota1_fu_mhz find fmhz when t1db=0
meas ac ota1_pm_deg find pm1 when t1db=0
meas ac ota2_gain_db find t2db at=1
meas ac ota2_gbw_mhz find gbw2 at=100k
meas ac ota2_fu_mhz find fmhz when t2db=0
meas ac ota2_pm_deg find pm2 when t2db=0

* Only the crossing nearest the unity-gain frequency is measured above, so a second
* crossing at high frequency is caught here.
meas ac ota1_hf_loop_db max t1db from=200meg to=1g
meas ac ota2_hf_loop_db max t2db from=200meg to=1g

* INTEGRATOR TIME CONSTANT AND INPUT CAPACITANCE
alter iq acmag=1
ac dec 40 100 100meg
alter iq acmag=0
let w = 2*pi*frequency
let h = -v(out3)*j(w)*25e-15
let hmag = mag(h)
let tauv = 1e6/(2*pi*frequency)
meas ac ota1_hr_tau_us find tauv when hmag=0.7071 from=1k
let iota = 1 - j(w)*0.66e-12*v(bus) - (j(w)*25e-15 + 1e-12)*(v(bus) - v(out3))
let cin = imag(iota/v(bus))/w*1e15
meas ac ota1_cin_ff find cin at=10k

.endc
.end
