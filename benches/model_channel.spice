wisp-colamp model_channel: high-range gain of the whole channel for the model's comparison
.include $ROOT/benches/channel.spice

* READS: FLUSH, DARK, HIGH RANGE 10 fC
* The off photodiodes sit at 0 V, the state with the most leakage.
VRANGE rangesrc 0 0
VTRACK tracksrc 0 0
VOFFPD offpd 0 0
.param qread = 10e-15
IPH pd 0 pwl(0 0
+ {lighton(2)} 0 {lighton(2)+10n} {qread/tpulse} {lightoff(2)} {qread/tpulse} {lightoff(2)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam qreadv={qread}
.csparam mimarea={cap_carea}
.csparam tstop={tfirst+3*tread}

.control
save v(outr) v(outs) v(s0)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
echo "s0_fall_s = $&fall1 $&fall2 $&fall3" > model_channel.params
echo "tclk_s = $&tclks" >> model_channel.params
echo "read_range = 0 0 0" >> model_channel.params
echo "read_charge_c = 0 0 $&qreadv" >> model_channel.params
echo "read_role = 0 1 1" >> model_channel.params
echo "c1_f = $&c1f" >> model_channel.params
echo "c2_f = $&c2f" >> model_channel.params
echo "mim_area_f_per_um2 = $&mimarea" >> model_channel.params
echo "mim_edge_f_per_um = 40e-18" >> model_channel.params
write model_channel.raw v(outr) v(outs)
.endc
.end
