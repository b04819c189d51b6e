wisp-colamp settle: full-scale high-range reads with the signal window D and D + 4 us
.include $ROOT/build/phases/settle.spice
.include $ROOT/benches/channel.spice

* TOLERANCE AND TIME STEPS
* The settling error is the difference of two transfers' ends, and where the time points land in the
* row's fall through the access transistor's turn-off moved it by up to 0.8 mV (Design failures,
* Settle at the default tolerances). The row takes 0.44 us from S1's fall to the bus level at slow
* and slow_cold, so both channels get time points forced every grid_step over 0.6 us after every S1
* fall. At the four corners a 5 ns grid or the 10 ns grid shifted by 5 ns moved the figure by
* 0.032 mV at most (0.020 mV after the low-noise step), and 20 ns steps elsewhere against 50 ns by 0.020 mV, so the grid is 10 ns and
* the transient steps 50 ns at most elsewhere (Design failures, Time grid through the row's fall).
.options reltol=1e-4
.param grid_step = 10n
.param grid_shift = 0
.param grid_span = 600n
.param tran_step = 50n
XGRID 0 colamp_grid
XGRIDL 0 colamp_grid_long

* SECOND CHANNEL
* The same channel behind the longer build of colamp_seq, on its own bias current, bus and pixel.
XPHL s0l_q s01l_q s1l_q shrl_q shsl_q mcl_q parkl_q 0 colamp_phases_long
XBUFL s0l_q s01l_q s1l_q shrl_q shsl_q mcl_q parkl_q s0l s01l s1l shrl shsl mcl parkl vddd 0 colamp_phasebuf
IBIASL vdd ibiasl pwl(0 0 1u 2u)
RBIASL vdd ibiasl 1G
XCHL busl vref ibiasl s0l s01l s1l shrl shsl mcl parkl outrl outsl rowl vdd vddd 0 colamp_channel
XPIXL busl rowl pdl offpd 0 colamp_column
.ic v(pdl)=1.0
COUTRL outrl 0 5p
COUTSL outsl 0 5p
.param treadl = {(long_last+1)*tclk}
.param tlightl = {(long_reset_s1_end+2)*tclk}

* READS
* Read 1 of both channels is full scale, and read 2 of the first channel tracks.
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0 {lighton(1)} 0 {lighton(1)+10n} {sched_charge_c_1/tpulse} {lightoff(1)} {sched_charge_c_1/tpulse}
+ {lightoff(1)+10n} 0)
IPHL pdl 0 pwl(0 0 {tfirst+tlightl} 0 {tfirst+tlightl+10n} {sched_charge_c_1/tpulse} {tfirst+tlightl+tpulse}
+ {sched_charge_c_1/tpulse} {tfirst+tlightl+tpulse+10n} 0)

.csparam tclks={tclk}
.csparam tstop={tfirst+2*treadl}
.csparam longd={long_d}
.csparam stepmax={tran_step}

.control
save v(outr) v(outs) v(outrl) v(outsl) v(s0) v(s0l)
tran $&stepmax $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran falll1 when v(s0l)=0.5 fall=1
meas tran falll2 when v(s0l)=0.5 fall=3
echo "s0_fall_s = $&fall1 $&fall2 $&fall3" > settle.params
echo "s0_fall_long_s = $&falll1 $&falll2" >> settle.params
echo "long_d = $&longd" >> settle.params
echo "tclk_s = $&tclks" >> settle.params
write settle.raw v(outr) v(outs) v(outrl) v(outsl)
.endc
.end
