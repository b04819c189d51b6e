wisp-colamp noise: high-range read noise from .noise with the sampled terms
.include $ROOT/benches/linear.spice
.csparam vddc={vdd}
.csparam clockf={tclk}
.csparam mimarea={cap_carea}

* OTA2 INPUT CAPACITANCE
* A copy of colamp_ota in unity feedback, as OTA2 sits at a zero, with its input, bias and supply
* taken from OTA2's through voltage copies, which load nothing. VGATE drives its inverting input
* from the loop, and the input moves only by what the loop leaves across the pair.
EGATEP gatep 0 inp 0 1
EGATEBIAS gatebias 0 vbp2 0 1
EGATEDD gatedd 0 vdd 0 1
EGATEFB gatefb 0 gateout 0 1
VGATE gaten gatefb dc 0 ac 0
XGATE gatep gaten gateout gatebias gatedd 0 colamp_ota

* temperature readout for the kT/C terms
BTEMP tempc 0 v=temper
RTEMP tempc 0 1meg

.control
set vddv = $&vddc

* OPERATING POINT FALLBACK
* Held at 100 Gohm and more, some nodes settle over 0.2 s, so the pseudo-transient that ngspice
* falls back to runs 2 s in 1 ms steps instead of its default 10 us.
optran 1 1 1 1m 2 0

* BUS LEAKAGE, EVERY SWITCH CLOSED
op
let tempv = v(tempc)
set tempcv = $&tempv
let leak = -i(VLEAKCOPY)
set leakv = $&leak
alter IBAL dc = $leakv

* SUBTHRESHOLD GATE LEVELS
* Four levels from 100 to 290 Gohm at 10 mV. Newton's method lands on the linear operating point
* for some of them and not for others, so each is tried in turn. A fifth at 50 Gohm comes last,
* because OTA1's own gate current of about 0.25 pA at fast, 3.0 V and 85 C, which the pixel copy
* does not balance, moves the integrator 25 mV through 100 Gohm. Its noise is a few e- against the
* leakage's 120 e- there.
dc VREPG0 0.8 1.8 5m
meas dc s0a when i(VREPD0)=-1e-13 cross=1
meas dc s0b when i(VREPD0)=-7e-14 cross=1
meas dc s0c when i(VREPD0)=-5e-14 cross=1
meas dc s0d when i(VREPD0)=-3.5e-14 cross=1
meas dc s0e when i(VREPD0)=-2e-13 cross=1
set s0levels = ( $&s0a $&s0b $&s0c $&s0d $&s0e )
dc VREPG1 1.3 3.0 5m
meas dc s01a when i(VREPD1)=-1e-13 cross=1
meas dc s01b when i(VREPD1)=-7e-14 cross=1
meas dc s01c when i(VREPD1)=-5e-14 cross=1
meas dc s01d when i(VREPD1)=-3.5e-14 cross=1
meas dc s01e when i(VREPD1)=-2e-13 cross=1
set s01levels = ( $&s01a $&s01b $&s01c $&s01d $&s01e )

* TRANSFER PHASE, HIGH RANGE, SIGNAL BRANCH TRACKING
alter VS0B dc = $vddv
alter VS01B dc = $vddv
alter VS0RB dc = $vddv
alter VPARK dc = 0
alter VPARKB dc = $vddv
alter VROW dc = $vddv
alter VSHR dc = $&s01c
alter VSHRB dc = $vddv

* START FROM REST
* With fast devices at 85 C every level needs the pseudo-transient fallback, and started from the
* all-closed point above it ends in NaN. A point with the supplies at zero is solved first, so the
* fallback starts from rest.
alter VDD dc = 0
alter VREF dc = 0
alter IBIAS dc = 0
op
alter VDD dc = $vddv
alter VREF dc = 1.0
alter IBIAS dc = 2u

set tryv = 0
repeat 5
  let nexttry = $tryv + 1
  set tryv = $&nexttry
  alter VS0 dc = $s0levels[$tryv]
  alter VS01 dc = $s01levels[$tryv]
  alter VS0R dc = $s01levels[$tryv]
  op
  let okpoint = (abs(v(intout) - 1.0) lt 0.02) & (abs(v(bus) - 1.0) lt 0.02) & (abs(v(scout) - v(vref2)) lt 0.02)
  set okv = $&okpoint
  if $okv = 1
    break
  end
end
let opint = v(intout)
let opbus = v(bus)
let opsc = v(scout)
echo "op_int_v = $&opint"
echo "op_bus_v = $&opbus"
echo "op_sc_v = $&opsc"

* CONVERSION GAIN: charge into the photodiode node at 10 kHz
alter IPH acmag = 1
ac lin 1 10k 10k
let gainve = abs(v(scout))*2*pi*1e4*1.602176634e-19
set gainv = $&gainve
let gainuv = gainve*1e6
echo "gain_uv_per_e = $&gainuv"
alter IPH acmag = 0

* LOOP TIME CONSTANT: closed-loop corner of the noise gain
alter VREF acmag = 1
ac dec 50 100 100meg
let ngain = abs(v(intout))
let nglow = ngain[10]
set nglowv = $&nglow
let ngcut = nglow/sqrt(2)
meas ac fcut when ngain=ngcut fall=1
let tau = 1/(2*pi*fcut)
set tauv = $&tau
let tauus = tau*1e6
echo "tau_high_us = $&tauus"

* OUTPUT NOISE ON THE TRACKING HOLD CAPACITOR
noise v(holds) VREF dec 20 1 1g 1
setplot previous

* OTA2'S OWN DEVICES
* Device names follow the schematics of colamp_ota, colamp_cds and colamp_buffer. A cell taken from
* its extracted netlist renames them and stops the run here.
let ota2power = onoise_n.xota2.xmt.nsg13_hv_pmos^2 + onoise_n.xota2.xm1a.nsg13_hv_pmos^2 + onoise_n.xota2.xm1b.nsg13_hv_pmos^2
let ota2power = ota2power + onoise_n.xota2.xm2a.nsg13_hv_pmos^2 + onoise_n.xota2.xm2b.nsg13_hv_pmos^2
let ota2power = ota2power + onoise_n.xota2.xm3.nsg13_hv_nmos^2 + onoise_n.xota2.xm4.nsg13_hv_nmos^2
let ota2power = ota2power + onoise_n.xota2.xm6.nsg13_hv_nmos^2 + onoise_n.xota2.xm7.nsg13_hv_pmos^2
let ota2power = ota2power + onoise_n.xota2.xrz.nr1^2
let ota2_spectrum = sqrt(ota2power)

* HOLD SWITCHES AND FOLLOWERS
* Both are booked as kT/C terms, so their noise is written apart from the rest. The follower's
* induced gate noise reaches the hold node and stays flat up to the end of the sweep.
let apartpower = onoise_n.xcds.xmsn.nsg13_hv_nmos^2 + onoise_n.xcds.xmsp.nsg13_hv_pmos^2
let apartpower = apartpower + onoise_n.xcds.xmsdn.nsg13_hv_nmos^2 + onoise_n.xcds.xmsdp.nsg13_hv_pmos^2
let apartpower = apartpower + onoise_n.xcds.xmrn.nsg13_hv_nmos^2 + onoise_n.xcds.xmrp.nsg13_hv_pmos^2
let apartpower = apartpower + onoise_n.xcds.xmrdn.nsg13_hv_nmos^2 + onoise_n.xcds.xmrdp.nsg13_hv_pmos^2
let apartpower = apartpower + onoise_n.xbufs.xmf.nsg13_hv_pmos^2 + onoise_n.xbufs.xms.nsg13_hv_pmos^2
let apartpower = apartpower + onoise_n.xbufr.xmf.nsg13_hv_pmos^2 + onoise_n.xbufr.xms.nsg13_hv_pmos^2
let sampled_spectrum = sqrt(apartpower)

* OFF PIXELS
* The bus leakage's shot noise comes from the 63 off pixels' devices, seven rows of nine in
* colamp_column, and is written apart so that its share is printed on its own.
let leakpower = 0*onoise_spectrum
foreach row 1 2 3 4 5 6 7
  foreach device 1 2 3 4 5 6 7 8 9
    let leakpower = leakpower + onoise_n.xpix.xcol.xoff{$row}.xm{$device}.nsg13_hv_nmos^2
  end
end
let leak_spectrum = sqrt(leakpower)
write noise.raw onoise_spectrum ota2_spectrum sampled_spectrum leak_spectrum

* OTA2 INPUT CAPACITANCE
* The summing node's kT/C needs the gate capacitance of OTA2's inverting half, which no netlist line
* holds. It is the copy's input current over its input voltage, taken at 1 MHz, with 316 kHz and
* 3.16 MHz beside it to show that it is flat there.
alter VREF acmag = 0
alter VGATE acmag = 1
ac dec 10 100k 10meg
let cgate = real(imag(-i(VGATE)/v(gaten))/(2*pi*frequency))
let cgatemid = cgate[10]
let cgatelow = cgate[5]
let cgatehigh = cgate[15]
set cgatev = $&cgatemid
set cgatelowv = $&cgatelow
set cgatehighv = $&cgatehigh
let cgateff = cgatemid*1e15
echo "ota2_input_cap_ff = $&cgateff"

echo "clock_s = $&clockf" > noise.params
echo "gain_v_per_e = $gainv" >> noise.params
echo "temp_c = $tempcv" >> noise.params
echo "hold_cap_f = 1e-12" >> noise.params
echo "follower_load_f = 5e-12" >> noise.params
echo "noise_gain_low = $nglowv" >> noise.params
echo "tau_s = $tauv" >> noise.params
echo "ota2_input_cap_f = $cgatev" >> noise.params
echo "ota2_input_cap_low_f = $cgatelowv" >> noise.params
echo "ota2_input_cap_high_f = $cgatehighv" >> noise.params
echo "mim_area_f_per_um2 = $&mimarea" >> noise.params
echo "mim_edge_f_per_um = 40e-18" >> noise.params
echo "vref2_cap_f = 200e-15" >> noise.params
echo "vref2_gain = 3" >> noise.params
* 100 Gohm off switch against 200 fF, a floor for the real switch's droop
echo "vref2_droop_s = 0.02" >> noise.params
echo "op_ok = $okv" >> noise.params
.endc
.end
