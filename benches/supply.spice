wisp-colamp supply: mean supply current over a read in continuous reads, and each block's share
.include $ROOT/build/phases/supply.spice
.include $ROOT/benches/column.spice
.include $ROOT/benches/phasebuf.spice

* CHANNEL WITH A SUPPLY NET A BLOCK
* colamp_channel as built by colamp.supplies from the cell, each block fed through its own 0 V source.
.include $ROOT/build/supply/colamp_channel.spice

* RECORDED PHASES, BUFFERS ON THEIR OWN SUPPLY NET
XPH s0_q s01_q s1_q shr_q shs_q mc_q park_q 0 colamp_phases
XBUF s0_q s01_q s1_q shr_q shs_q mc_q park_q s0 s01 s1 shr shs mc park vddd_phasebuf 0 colamp_phasebuf
VSUPPLY_VDDD_PHASEBUF vddd vddd_phasebuf 0

VOFFPD offpd 0 0
IPH pd 0 pwl(0 0 {lighton(1)} 0 {lighton(1)+10n} {sched_charge_c_1/tpulse} {lightoff(1)} {sched_charge_c_1/tpulse} {lightoff(1)+10n} 0)

.csparam tstop={tfirst+2*tread+0.1u}
.csparam treads={tread}
.csparam s0delay={seq_s0_end*tclk}

.control
save i(VDD) i(VDDD) v(s0) i(VSUPPLY_VDDD_PHASEBUF)
save i(v.xch.vsupply_vdd_integrator) i(v.xch.vsupply_vdd_scamp) i(v.xch.vsupply_vdd_followers)
save i(v.xch.vsupply_vdd_bias) i(v.xch.vsupply_ibias_bias) i(v.xch.vsupply_vdd_sun) i(v.xch.vsupply_vdd_cds)
save i(v.xch.vsupply_vdd_shifters) i(v.xch.vsupply_vddd_shifters)
tran 50n $&tstop uic
meas tran fall2 when v(s0)=0.5 fall=3
let start2 = fall2 - s0delay
let stop2 = start2 + treads
meas tran ivdd avg i(VDD) from=$&start2 to=$&stop2
meas tran ivddd avg i(VDDD) from=$&start2 to=$&stop2
let iddua = -(ivdd + ivddd)*1e6
echo "idd_ua = $&iddua"

* CURRENT OF EACH BLOCK
* The bias block's share holds the 2 uA reference that the bench draws from vdd into ibias, and the
* shifters' share holds the row driver and both supplies of the seven level shifters.
meas tran integrator avg i(v.xch.vsupply_vdd_integrator) from=$&start2 to=$&stop2
meas tran scamp avg i(v.xch.vsupply_vdd_scamp) from=$&start2 to=$&stop2
meas tran followers avg i(v.xch.vsupply_vdd_followers) from=$&start2 to=$&stop2
meas tran biasown avg i(v.xch.vsupply_vdd_bias) from=$&start2 to=$&stop2
meas tran biasref avg i(v.xch.vsupply_ibias_bias) from=$&start2 to=$&stop2
meas tran sun avg i(v.xch.vsupply_vdd_sun) from=$&start2 to=$&stop2
meas tran cds avg i(v.xch.vsupply_vdd_cds) from=$&start2 to=$&stop2
meas tran shiftvdd avg i(v.xch.vsupply_vdd_shifters) from=$&start2 to=$&stop2
meas tran shiftvddd avg i(v.xch.vsupply_vddd_shifters) from=$&start2 to=$&stop2
meas tran phasebuf avg i(VSUPPLY_VDDD_PHASEBUF) from=$&start2 to=$&stop2
let bias = biasown + biasref
let shifters = shiftvdd + shiftvddd
let blocks = integrator + scamp + followers + bias + sun + cds + shifters + phasebuf
let residual = iddua - blocks*1e6
let ua = integrator*1e6
echo "idd_integrator_ua = $&ua"
let ua = scamp*1e6
echo "idd_scamp_ua = $&ua"
let ua = followers*1e6
echo "idd_followers_ua = $&ua"
let ua = bias*1e6
echo "idd_bias_ua = $&ua"
let ua = sun*1e6
echo "idd_sun_ua = $&ua"
let ua = cds*1e6
echo "idd_cds_ua = $&ua"
let ua = shifters*1e6
echo "idd_shifters_ua = $&ua"
let ua = phasebuf*1e6
echo "idd_phasebuf_ua = $&ua"
echo "idd_residual_ua = $&residual"
.endc
.end
