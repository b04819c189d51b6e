wisp-colamp sunreset: dark reads after light on the read pixel that ends inside its pixel reset
.include $ROOT/build/phases/sunreset.spice
.include $ROOT/benches/channel.spice

* TOLERANCE
* At fast the default reltol stopped the run with "Timestep too small" on vdd as S0 closed on a bus
* that the lit pixel held at -0.3 V (Design failures, Light ending in the pixel reset).
.options reltol=1e-4

* READS
* The light of a lit read runs from its usual start through the read and its pixel reset, and goes
* off as the fine pass's S1 rises (ends 1) or as it falls (ends 2). The measurement is the lag
* bench's, so the deck writes its files under that bench's names.
.func lightend(k, ends) {ends > 1.5 ? tfirst + k*tread + seq_reset_s1_end*tclk : (ends > 0.5 ? tfirst + k*tread + seq_reset_s1_start*tclk : lightoff(k))}
.func lightlevel(k, charge, ends) {charge/(lightend(k, ends) - lighton(k))}
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(1)} 0 {lighton(1)+10n} {lightlevel(1, sched_charge_c_1, sched_ends_1)} {lightend(1, sched_ends_1)} {lightlevel(1, sched_charge_c_1, sched_ends_1)} {lightend(1, sched_ends_1)+10n} 0
+ {lighton(2)} 0 {lighton(2)+10n} {lightlevel(2, sched_charge_c_2, sched_ends_2)} {lightend(2, sched_ends_2)} {lightlevel(2, sched_charge_c_2, sched_ends_2)} {lightend(2, sched_ends_2)+10n} 0
+ {lighton(3)} 0 {lighton(3)+10n} {lightlevel(3, sched_charge_c_3, sched_ends_3)} {lightend(3, sched_ends_3)} {lightlevel(3, sched_charge_c_3, sched_ends_3)} {lightend(3, sched_ends_3)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {lightlevel(4, sched_charge_c_4, sched_ends_4)} {lightend(4, sched_ends_4)} {lightlevel(4, sched_charge_c_4, sched_ends_4)} {lightend(4, sched_ends_4)+10n} 0
+ {lighton(5)} 0 {lighton(5)+10n} {lightlevel(5, sched_charge_c_5, sched_ends_5)} {lightend(5, sched_ends_5)} {lightlevel(5, sched_charge_c_5, sched_ends_5)} {lightend(5, sched_ends_5)+10n} 0
+ {lighton(6)} 0 {lighton(6)+10n} {lightlevel(6, sched_charge_c_6, sched_ends_6)} {lightend(6, sched_ends_6)} {lightlevel(6, sched_charge_c_6, sched_ends_6)} {lightend(6, sched_ends_6)+10n} 0
+ {lighton(7)} 0 {lighton(7)+10n} {lightlevel(7, sched_charge_c_7, sched_ends_7)} {lightend(7, sched_ends_7)} {lightlevel(7, sched_charge_c_7, sched_ends_7)} {lightend(7, sched_ends_7)+10n} 0
+ {lighton(8)} 0 {lighton(8)+10n} {lightlevel(8, sched_charge_c_8, sched_ends_8)} {lightend(8, sched_ends_8)} {lightlevel(8, sched_charge_c_8, sched_ends_8)} {lightend(8, sched_ends_8)+10n} 0
+ {lighton(9)} 0 {lighton(9)+10n} {lightlevel(9, sched_charge_c_9, sched_ends_9)} {lightend(9, sched_ends_9)} {lightlevel(9, sched_charge_c_9, sched_ends_9)} {lightend(9, sched_ends_9)+10n} 0
+ {lighton(10)} 0 {lighton(10)+10n} {lightlevel(10, sched_charge_c_10, sched_ends_10)} {lightend(10, sched_ends_10)} {lightlevel(10, sched_charge_c_10, sched_ends_10)} {lightend(10, sched_ends_10)+10n} 0
+ {lighton(11)} 0 {lighton(11)+10n} {lightlevel(11, sched_charge_c_11, sched_ends_11)} {lightend(11, sched_ends_11)} {lightlevel(11, sched_charge_c_11, sched_ends_11)} {lightend(11, sched_ends_11)+10n} 0
+ {lighton(12)} 0 {lighton(12)+10n} {lightlevel(12, sched_charge_c_12, sched_ends_12)} {lightend(12, sched_ends_12)} {lightlevel(12, sched_charge_c_12, sched_ends_12)} {lightend(12, sched_ends_12)+10n} 0
+ {lighton(13)} 0 {lighton(13)+10n} {lightlevel(13, sched_charge_c_13, sched_ends_13)} {lightend(13, sched_ends_13)} {lightlevel(13, sched_charge_c_13, sched_ends_13)} {lightend(13, sched_ends_13)+10n} 0
+ {lighton(14)} 0 {lighton(14)+10n} {lightlevel(14, sched_charge_c_14, sched_ends_14)} {lightend(14, sched_ends_14)} {lightlevel(14, sched_charge_c_14, sched_ends_14)} {lightend(14, sched_ends_14)+10n} 0
+ {lighton(15)} 0 {lighton(15)+10n} {lightlevel(15, sched_charge_c_15, sched_ends_15)} {lightend(15, sched_ends_15)} {lightlevel(15, sched_charge_c_15, sched_ends_15)} {lightend(15, sched_ends_15)+10n} 0
+ {lighton(16)} 0 {lighton(16)+10n} {lightlevel(16, sched_charge_c_16, sched_ends_16)} {lightend(16, sched_ends_16)} {lightlevel(16, sched_charge_c_16, sched_ends_16)} {lightend(16, sched_ends_16)+10n} 0
+ {lighton(17)} 0 {lighton(17)+10n} {lightlevel(17, sched_charge_c_17, sched_ends_17)} {lightend(17, sched_ends_17)} {lightlevel(17, sched_charge_c_17, sched_ends_17)} {lightend(17, sched_ends_17)+10n} 0
+ {lighton(18)} 0 {lighton(18)+10n} {lightlevel(18, sched_charge_c_18, sched_ends_18)} {lightend(18, sched_ends_18)} {lightlevel(18, sched_charge_c_18, sched_ends_18)} {lightend(18, sched_ends_18)+10n} 0
+ {lighton(19)} 0 {lighton(19)+10n} {lightlevel(19, sched_charge_c_19, sched_ends_19)} {lightend(19, sched_ends_19)} {lightlevel(19, sched_charge_c_19, sched_ends_19)} {lightend(19, sched_ends_19)+10n} 0
+ {lighton(20)} 0 {lighton(20)+10n} {lightlevel(20, sched_charge_c_20, sched_ends_20)} {lightend(20, sched_ends_20)} {lightlevel(20, sched_charge_c_20, sched_ends_20)} {lightend(20, sched_ends_20)+10n} 0
+ {lighton(21)} 0 {lighton(21)+10n} {lightlevel(21, sched_charge_c_21, sched_ends_21)} {lightend(21, sched_ends_21)} {lightlevel(21, sched_charge_c_21, sched_ends_21)} {lightend(21, sched_ends_21)+10n} 0
+ {lighton(22)} 0 {lighton(22)+10n} {lightlevel(22, sched_charge_c_22, sched_ends_22)} {lightend(22, sched_ends_22)} {lightlevel(22, sched_charge_c_22, sched_ends_22)} {lightend(22, sched_ends_22)+10n} 0
+ {lighton(23)} 0 {lighton(23)+10n} {lightlevel(23, sched_charge_c_23, sched_ends_23)} {lightend(23, sched_ends_23)} {lightlevel(23, sched_charge_c_23, sched_ends_23)} {lightend(23, sched_ends_23)+10n} 0
+ {lighton(24)} 0 {lighton(24)+10n} {lightlevel(24, sched_charge_c_24, sched_ends_24)} {lightend(24, sched_ends_24)} {lightlevel(24, sched_charge_c_24, sched_ends_24)} {lightend(24, sched_ends_24)+10n} 0
+ {lighton(25)} 0 {lighton(25)+10n} {lightlevel(25, sched_charge_c_25, sched_ends_25)} {lightend(25, sched_ends_25)} {lightlevel(25, sched_charge_c_25, sched_ends_25)} {lightend(25, sched_ends_25)+10n} 0
+ {lighton(26)} 0 {lighton(26)+10n} {lightlevel(26, sched_charge_c_26, sched_ends_26)} {lightend(26, sched_ends_26)} {lightlevel(26, sched_charge_c_26, sched_ends_26)} {lightend(26, sched_ends_26)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+sched_reads*tread}
.csparam light3={lightlevel(3, sched_charge_c_3, sched_ends_3)}
.csparam light5={lightlevel(5, sched_charge_c_5, sched_ends_5)}
.csparam light7={lightlevel(7, sched_charge_c_7, sched_ends_7)}
.csparam light9={lightlevel(9, sched_charge_c_9, sched_ends_9)}
.csparam light11={lightlevel(11, sched_charge_c_11, sched_ends_11)}
.csparam light13={lightlevel(13, sched_charge_c_13, sched_ends_13)}
.csparam light15={lightlevel(15, sched_charge_c_15, sched_ends_15)}
.csparam light17={lightlevel(17, sched_charge_c_17, sched_ends_17)}
.csparam light19={lightlevel(19, sched_charge_c_19, sched_ends_19)}
.csparam light21={lightlevel(21, sched_charge_c_21, sched_ends_21)}
.csparam light23={lightlevel(23, sched_charge_c_23, sched_ends_23)}

.control
save v(outr) v(outs) v(s0)
tran 50n $&tstop uic
meas tran fall1 when v(s0)=0.5 fall=1
meas tran fall2 when v(s0)=0.5 fall=3
meas tran fall3 when v(s0)=0.5 fall=5
meas tran fall4 when v(s0)=0.5 fall=7
meas tran fall5 when v(s0)=0.5 fall=9
meas tran fall6 when v(s0)=0.5 fall=11
meas tran fall7 when v(s0)=0.5 fall=13
meas tran fall8 when v(s0)=0.5 fall=15
meas tran fall9 when v(s0)=0.5 fall=17
meas tran fall10 when v(s0)=0.5 fall=19
meas tran fall11 when v(s0)=0.5 fall=21
meas tran fall12 when v(s0)=0.5 fall=23
meas tran fall13 when v(s0)=0.5 fall=25
meas tran fall14 when v(s0)=0.5 fall=27
meas tran fall15 when v(s0)=0.5 fall=29
meas tran fall16 when v(s0)=0.5 fall=31
meas tran fall17 when v(s0)=0.5 fall=33
meas tran fall18 when v(s0)=0.5 fall=35
meas tran fall19 when v(s0)=0.5 fall=37
meas tran fall20 when v(s0)=0.5 fall=39
meas tran fall21 when v(s0)=0.5 fall=41
meas tran fall22 when v(s0)=0.5 fall=43
meas tran fall23 when v(s0)=0.5 fall=45
meas tran fall24 when v(s0)=0.5 fall=47
meas tran fall25 when v(s0)=0.5 fall=49
meas tran fall26 when v(s0)=0.5 fall=51
meas tran fall27 when v(s0)=0.5 fall=53
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7 $&fall8 $&fall9 $&fall10 $&fall11 $&fall12 $&fall13 $&fall14 $&fall15 $&fall16 $&fall17 $&fall18 $&fall19 $&fall20 $&fall21 $&fall22 $&fall23 $&fall24 $&fall25 $&fall26 $&fall27" > lag.params
echo "tclk_s = $&tclks" >> lag.params
echo "c1_f = $&c1f" >> lag.params
echo "c2_f = $&c2f" >> lag.params
echo "light levels of the lit reads (A): $&light3 $&light5 $&light7 $&light9 $&light11 $&light13 $&light15 $&light17 $&light19 $&light21 $&light23"
write lag.raw v(outr) v(outs)
.endc
.end
