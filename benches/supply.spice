wisp-colamp supply: mean supply current over a read in continuous reads
.include $ROOT/benches/channel.spice

VRANGE rangesrc 0 0
VTRACK tracksrc 0 0
IPH pd 0 pwl(0 0 14u 0 14.01u 2n 19u 2n 19.01u 0)

.control
save i(VDD) i(VDDD) v(s0)
tran 10n 48.5u uic
meas tran fall2 when v(s0)=0.5 fall=2
let start2 = fall2 - 3u
let stop2 = start2 + 24u
meas tran ivdd avg i(VDD) from=$&start2 to=$&stop2
meas tran ivddd avg i(VDDD) from=$&start2 to=$&stop2
let iddua = -(ivdd + ivddd)*1e6
echo "idd_ua = $&iddua"
.endc
.end
