wisp-colamp leak: bus leakage of the 63 off pixels at the virtual-ground level
.include $ROOT/benches/pixel.spice
VBUS bussrc 0 1.0
VSENSE bussrc bus 0
VROW row 0 0
XPIX bus row pd 0 colamp_pixelbus
IPH pd 0 0

.control
op
let leakpa = i(v.xpix.xcol.vleak)*1e12
echo "bus_leak_pa = $&leakpa"
.endc
.end
