wisp-colamp core: range ratio of the integrator alone, from two charge steps per range
.include $ROOT/benches/pixel.spice

* SUPPLIES AND REFERENCE
* Power-up from zero with uic, as in the channel bench.
VDD vddsrc 0 pwl(0 0 1u {vdd})
RDD vddsrc vdd 10
VREF vrefsrc 0 pwl(0 0 1u 1.0)
RREF vrefsrc vref 100

* VBP FROM ONE BIAS FINGER AT 2 UA, AS COLAMP_BIAS GIVES OTA1
IBP vbp 0 pwl(0 0 1u 2u)
XMP vbp vbp vdd vdd sg13_hv_pmos w=8.3u l=2u as=2.49p ad=2.49p ps=17.2u pd=17.2u
CBP vbp vdd 1p

* SWITCH DRIVE, 3.3 V DOMAIN
* High range first, S0 opens at 4 us; low range from 21.5 us, S0 opens at 25.5 us.
VS0 s0src 0 pwl(0 0 1u {vdd} 4u {vdd} 4.005u 0 21.5u 0 21.505u {vdd} 25.5u {vdd} 25.505u 0)
VS0B s0bsrc 0 pwl(0 0 4u 0 4.005u {vdd} 21.5u {vdd} 21.505u 0 25.5u 0 25.505u {vdd})
VMC mcsrc 0 pwl(0 0 22.5u 0 22.505u {vdd})
VMCB mcbsrc 0 pwl(0 0 1u {vdd} 22.5u {vdd} 22.505u 0)
RS0 s0src s0 1k
RS0B s0bsrc s0b 1k
RMC mcsrc mc 1k
RMCB mcbsrc mcb 1k

* PIXEL
* In each range the row resets the photodiode under S0, flushes it once after S0 opens
* and then transfers the two charges. The flush leaves the photodiode in the same state
* before both charges, because its level after a reset under S0 differs from the level
* after a transfer. Row falls take 0.5 us, as from the row driver.
VROW rowsrc 0 pwl(0 0 1.5u 0 1.51u {vdd} 3u {vdd} 3.5u 0
+ 4.5u 0 4.51u {vdd} 6u {vdd} 6.5u 0
+ 8.5u 0 8.51u {vdd} 10u {vdd} 10.5u 0
+ 15.5u 0 15.51u {vdd} 17u {vdd} 17.5u 0
+ 23u 0 23.01u {vdd} 24.5u {vdd} 25u 0
+ 26u 0 26.01u {vdd} 27.5u {vdd} 28u 0
+ 30u 0 30.01u {vdd} 31.5u {vdd} 32u 0
+ 37u 0 37.01u {vdd} 38.5u {vdd} 39u 0)
RROW rowsrc row 1k
XPIX bus row pd 0 colamp_pixelbus
IPH pd 0 pwl(0 0 6.6u 0 6.61u 3n 7.6u 3n 7.61u 0
+ 14u 0 14.01u 10n 15u 10n 15.01u 0
+ 28.1u 0 28.11u 12n 29.1u 12n 29.11u 0
+ 35.5u 0 35.51u 40n 36.5u 40n 36.51u 0)

* CORE UNDER TEST, C3 LOAD
XCORE bus vref out mc mcb s0 s0b vbp vdd 0 colamp_integrator
COUT out 0 0.4p

.options method=gear
.control
save v(out)
tran 5n 43u uic
meas tran high1a find v(out) at=8.4u
meas tran high1b find v(out) at=14u
meas tran high2a find v(out) at=15.4u
meas tran high2b find v(out) at=21u
meas tran low1a find v(out) at=29.9u
meas tran low1b find v(out) at=35.5u
meas tran low2a find v(out) at=36.9u
meas tran low2b find v(out) at=42.5u
* Every step is read over the same 5.6 us window, so the bus leakage ramp cancels in the
* differences. The charges are 3 and 10 fC, then 12 and 40 fC, so equal swings give a ratio of 4.
let high_swing = (high2b - high2a) - (high1b - high1a)
let low_swing = (low2b - low2a) - (low1b - low1a)
let ratio_err_pct = (high_swing / low_swing - 1) * 100
let high_step_v = high2b - high2a
let low_step_v = low2b - low2a
echo "high_step_v = $&high_step_v"
echo "low_step_v = $&low_step_v"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
