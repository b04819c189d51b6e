colamp_ota as OTA2: loop gain and noise with colamp_bias

* SUPPLIES AND BIAS
Vddb vddb 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vref vref 0 1.0
Ibias 0 ibias 2u
Xbias ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vddb 0 colamp_bias

* OTA2 UNITY FEEDBACK INTO 1.2 PF
Vcm2 inp2 0 1.7
Xota2 inp2 fb2 out2 vbp2 vdd2 0 colamp_ota
Vprobe2 fb2 out2 dc 0 ac 0
Iinj2 0 out2 dc 0 ac 0
Cload2 out2 0 1.2p

.control
set noaskquit
op
let ota2_idd = -i(vdd2)*1e6
let op2 = v(out2)
echo "ota2_idd_ua = $&ota2_idd"
echo "ota2_out_v = $&op2"

* INPUT-REFERRED NOISE OF OTA2
alter vcm2 acmag=1
noise v(out2) vcm2 dec 20 10 10meg
setplot noise1
let vn = inoise_spectrum*1e9
let n1k = vn[40]
let n100k = vn[80]
echo "ota2_noise_1k_nv = $&n1k"
echo "ota2_noise_100k_nv = $&n100k"
alter vcm2 acmag=0

* Middlebrook double injection, voltage then current
alter vprobe2 acmag=1
ac dec 40 1 1g
set run1 = $curplot
alter vprobe2 acmag=0
alter iinj2 acmag=1
ac dec 40 1 1g
alter iinj2 acmag=0

let tv2 = -{$run1}.v(out2)/{$run1}.v(fb2)
let iy2 = -i(vprobe2)
let ti2 = (1 - iy2)/iy2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let t2mag = mag(t2)

let fmhz = frequency/1e6
let gbw2 = t2mag*fmhz
let pm2 = 180 + t2ph
meas ac ota2_gain_db find t2db at=1
meas ac ota2_gbw_mhz find gbw2 at=100k
meas ac ota2_fu_mhz find fmhz when t2db=0
meas ac ota2_pm_deg find pm2 when t2db=0

* Only the crossing nearest the unity-gain frequency is measured above, so a second
* crossing at high frequency is caught here.
meas ac ota2_hf_loop_db max t2db from=200meg to=1g

.endc
.end
