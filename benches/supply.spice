wisp-colamp supply: mean supply current over a read in continuous reads
.include $ROOT/build/phases/supply.spice
.include $ROOT/benches/channel.spice

VOFFPD offpd 0 0
IPH pd 0 pwl(0 0 {lighton(1)} 0 {lighton(1)+10n} {sched_charge_c_1/tpulse} {lightoff(1)} {sched_charge_c_1/tpulse} {lightoff(1)+10n} 0)

.csparam tstop={tfirst+2*tread+0.1u}
.csparam treads={tread}
.csparam s0delay={seq_s0_end*tclk}

.control
save i(VDD) i(VDDD) v(s0)
tran 50n $&tstop uic
meas tran fall2 when v(s0)=0.5 fall=3
let start2 = fall2 - s0delay
let stop2 = start2 + treads
meas tran ivdd avg i(VDD) from=$&start2 to=$&stop2
meas tran ivddd avg i(VDDD) from=$&start2 to=$&stop2
let iddua = -(ivdd + ivddd)*1e6
echo "idd_ua = $&iddua"
.endc
.end
