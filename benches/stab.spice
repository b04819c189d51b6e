wisp-colamp stab: loop gain of both OTAs in every phase
.include $ROOT/benches/linear.spice
.csparam vddc={vdd}

.control
set vddv = $&vddc

* OPERATING POINT FALLBACK
* Held at 100 Gohm and more, some nodes settle over 0.2 s, so the pseudo-transient that ngspice
* falls back to runs 2 s in 1 ms steps instead of its default 10 us.
optran 1 1 1 1m 2 0

* BUS LEAKAGE, EVERY SWITCH CLOSED
op
let leak = -i(VLEAKCOPY)
set leakv = $&leak
let leakpa = leak*1e12
echo "bus_leak_pa = $&leakpa"
alter IBAL dc = $leakv

* SUBTHRESHOLD GATE LEVELS
* Four levels from 100 to 290 Gohm at 10 mV. Newton's method lands on the linear operating point
* for some of them and not for others, so the integrating phases try each in turn.
dc VREPG0 0.8 1.8 5m
meas dc s0a when i(VREPD0)=-1e-13 cross=1
meas dc s0b when i(VREPD0)=-7e-14 cross=1
meas dc s0c when i(VREPD0)=-5e-14 cross=1
meas dc s0d when i(VREPD0)=-3.5e-14 cross=1
set s0levels = ( $&s0a $&s0b $&s0c $&s0d )
dc VREPG1 1.3 3.0 5m
meas dc s01a when i(VREPD1)=-1e-13 cross=1
meas dc s01b when i(VREPD1)=-7e-14 cross=1
meas dc s01c when i(VREPD1)=-5e-14 cross=1
meas dc s01d when i(VREPD1)=-3.5e-14 cross=1
set s01levels = ( $&s01a $&s01b $&s01c $&s01d )
set holdopen = $&s01c
alter VSHR dc = $holdopen
alter VSHRB dc = $vddv

* PHASES
* OTA1 in reset, high range and low range, then OTA2 in autozero, pre-window and amplification.
* Reset and autozero are the start of a read, with S0, S01 and park closed. The OTA1 ranges and
* amplification are the transfer, and the pre-window has park closed and SHR tracking.
foreach phase 0 1 2 3 4 5
  set integrating = 1
  if ($phase = 0) | ($phase = 3)
    set integrating = 0
  end
  set parked = 0
  if ($phase = 0) | ($phase = 3) | ($phase = 4)
    set parked = 1
  end
  if $phase = 2
    alter VMC dc = $vddv
    alter VMCB dc = 0
  else
    alter VMC dc = 0
    alter VMCB dc = $vddv
  end
  if $parked = 1
    alter VPARK dc = $vddv
    alter VPARKB dc = 0
  else
    alter VPARK dc = 0
    alter VPARKB dc = $vddv
  end

  if $integrating = 1
    alter VS0B dc = $vddv
    alter VS01B dc = $vddv
    alter VS0RB dc = $vddv
    if $phase = 4
      alter VROW dc = 0
      alter VSHR dc = $vddv
      alter VSHRB dc = 0
      alter VSHS dc = $holdopen
      alter VSHSB dc = $vddv
    else
      alter VROW dc = $vddv
      alter VSHR dc = $holdopen
      alter VSHRB dc = $vddv
      alter VSHS dc = $vddv
      alter VSHSB dc = 0
    end
    * Each integrating phase starts its fallback from a point with the supplies at zero, as the
    * noise bench does, because at tt one fallback from the phase before stopped with too small a timestep.
    alter VDD dc = 0
    alter VREF dc = 0
    alter IBIAS dc = 0
    op
    alter VDD dc = $vddv
    alter VREF dc = 1.0
    alter IBIAS dc = 2u
    set tryv = 0
    repeat 4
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
  else
    alter VS0 dc = $vddv
    alter VS0B dc = 0
    alter VS01 dc = $vddv
    alter VS01B dc = 0
    alter VS0R dc = $vddv
    alter VS0RB dc = 0
    alter VROW dc = 0
    alter VSHR dc = $holdopen
    alter VSHRB dc = $vddv
    alter VSHS dc = $holdopen
    alter VSHSB dc = $vddv
    op
    let okpoint = (abs(v(intout) - 1.0) lt 0.02) & (abs(v(bus) - 1.0) lt 0.02) & (abs(v(scout) - v(vref2)) lt 0.02)
    set okv = $&okpoint
  end
  let opint = v(intout)
  let opbus = v(bus)
  let opsc = v(scout)
  echo "op_int_v = $&opint"
  echo "op_bus_v = $&opbus"
  echo "op_sc_v = $&opsc"

  * OTA1: return ratio from the closed loop
  * vref reaches only OTA1's non-inverting input, and the bus is the inverting one, so the closed
  * loop from vref to the bus is T/(1 + T). vref also reaches the bus through the input pair's gate
  * capacitance and the shared tail, which this form counts as loop gain. Against a Tian probe on
  * the schematic it reads the phase margin 6 to 8 degrees high and the crossover about 12% high.
  if $phase lt 3
    alter VREF acmag = 1
    ac dec 20 10 1g
    let closed = v(bus)/v(vref)
    let loop = closed/(1 - closed)
    alter VREF acmag = 0
  else
    * OTA2: Tian probe, voltage run then current run
    alter VINJ2 acmag = 1
    alter IINJ2 acmag = 0
    ac dec 20 10 1g
    let tv = -v(ota2out)/v(scout)
    set first = $curplot
    alter VINJ2 acmag = 0
    alter IINJ2 acmag = 1
    ac dec 20 10 1g
    let ib = i(VINJ2)
    alter IINJ2 acmag = 0
    let tv = {$first}.tv
    let ti = ib/(1 - ib)
    let loop = (tv*ti - 1)/(tv + ti + 2)
  end
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac fcross when loopdb=0 fall=1
  meas ac phcross find loopph at=fcross
  * The continuous phase can sit a whole turn away at the crossover, so the margin is folded into
  * -180 to 180 degrees before it is printed.
  let pmraw = 180 + phcross
  let pm = pmraw - 360*floor(pmraw/360 + 0.5)
  let fmhz = fcross/1e6
  let tauus = 1/(2*pi*fcross)*1e6
  if $okv = 1
    echo "pm_deg = $&pm"
    if $phase = 1
      echo "tau_high_us = $&tauus"
    end
    if $phase ge 4
      echo "tau2_us = $&tauus"
    end
  else
    echo "phase $phase: operating point off its level, no phase margin printed"
  end
  echo "crossover_mhz = $&fmhz"
end
.endc
.end
