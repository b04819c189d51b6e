wisp-colamp bus: another row draws 0 to 1.5 nA from the bus through dark and full-scale reads
.include $ROOT/build/phases/bus.spice
.include $ROOT/benches/channel.spice

* READS
VOFFPD offpd 0 0
IPH pd 0 pwl(0 0
+ {lighton(1)} 0 {lighton(1)+10n} {sched_charge_c_1/tpulse} {lightoff(1)} {sched_charge_c_1/tpulse} {lightoff(1)+10n} 0
+ {lighton(2)} 0 {lighton(2)+10n} {sched_charge_c_2/tpulse} {lightoff(2)} {sched_charge_c_2/tpulse} {lightoff(2)+10n} 0
+ {lighton(3)} 0 {lighton(3)+10n} {sched_charge_c_3/tpulse} {lightoff(3)} {sched_charge_c_3/tpulse} {lightoff(3)+10n} 0
+ {lighton(4)} 0 {lighton(4)+10n} {sched_charge_c_4/tpulse} {lightoff(4)} {sched_charge_c_4/tpulse} {lightoff(4)+10n} 0
+ {lighton(5)} 0 {lighton(5)+10n} {sched_charge_c_5/tpulse} {lightoff(5)} {sched_charge_c_5/tpulse} {lightoff(5)+10n} 0
+ {lighton(6)} 0 {lighton(6)+10n} {sched_charge_c_6/tpulse} {lightoff(6)} {sched_charge_c_6/tpulse} {lightoff(6)+10n} 0
+ {lighton(7)} 0 {lighton(7)+10n} {sched_charge_c_7/tpulse} {lightoff(7)} {sched_charge_c_7/tpulse} {lightoff(7)+10n} 0
+ {lighton(8)} 0 {lighton(8)+10n} {sched_charge_c_8/tpulse} {lightoff(8)} {sched_charge_c_8/tpulse} {lightoff(8)+10n} 0
+ {lighton(9)} 0 {lighton(9)+10n} {sched_charge_c_9/tpulse} {lightoff(9)} {sched_charge_c_9/tpulse} {lightoff(9)+10n} 0
+ {lighton(10)} 0 {lighton(10)+10n} {sched_charge_c_10/tpulse} {lightoff(10)} {sched_charge_c_10/tpulse} {lightoff(10)+10n} 0
+ {lighton(11)} 0 {lighton(11)+10n} {sched_charge_c_11/tpulse} {lightoff(11)} {sched_charge_c_11/tpulse} {lightoff(11)+10n} 0
+ {lighton(12)} 0 {lighton(12)+10n} {sched_charge_c_12/tpulse} {lightoff(12)} {sched_charge_c_12/tpulse} {lightoff(12)+10n} 0
+ {lighton(13)} 0 {lighton(13)+10n} {sched_charge_c_13/tpulse} {lightoff(13)} {sched_charge_c_13/tpulse} {lightoff(13)+10n} 0
+ {lighton(14)} 0 {lighton(14)+10n} {sched_charge_c_14/tpulse} {lightoff(14)} {sched_charge_c_14/tpulse} {lightoff(14)+10n} 0
+ {lighton(15)} 0 {lighton(15)+10n} {sched_charge_c_15/tpulse} {lightoff(15)} {sched_charge_c_15/tpulse} {lightoff(15)+10n} 0
+ {lighton(16)} 0 {lighton(16)+10n} {sched_charge_c_16/tpulse} {lightoff(16)} {sched_charge_c_16/tpulse} {lightoff(16)+10n} 0
+ {lighton(17)} 0 {lighton(17)+10n} {sched_charge_c_17/tpulse} {lightoff(17)} {sched_charge_c_17/tpulse} {lightoff(17)+10n} 0
+ {lighton(18)} 0 {lighton(18)+10n} {sched_charge_c_18/tpulse} {lightoff(18)} {sched_charge_c_18/tpulse} {lightoff(18)+10n} 0
+ {lighton(19)} 0 {lighton(19)+10n} {sched_charge_c_19/tpulse} {lightoff(19)} {sched_charge_c_19/tpulse} {lightoff(19)+10n} 0
+ {lighton(20)} 0 {lighton(20)+10n} {sched_charge_c_20/tpulse} {lightoff(20)} {sched_charge_c_20/tpulse} {lightoff(20)+10n} 0
+ {lighton(21)} 0 {lighton(21)+10n} {sched_charge_c_21/tpulse} {lightoff(21)} {sched_charge_c_21/tpulse} {lightoff(21)+10n} 0
+ {lighton(22)} 0 {lighton(22)+10n} {sched_charge_c_22/tpulse} {lightoff(22)} {sched_charge_c_22/tpulse} {lightoff(22)+10n} 0
+ {lighton(23)} 0 {lighton(23)+10n} {sched_charge_c_23/tpulse} {lightoff(23)} {sched_charge_c_23/tpulse} {lightoff(23)+10n} 0
+ {lighton(24)} 0 {lighton(24)+10n} {sched_charge_c_24/tpulse} {lightoff(24)} {sched_charge_c_24/tpulse} {lightoff(24)+10n} 0
+ {lighton(25)} 0 {lighton(25)+10n} {sched_charge_c_25/tpulse} {lightoff(25)} {sched_charge_c_25/tpulse} {lightoff(25)+10n} 0
+ {lighton(26)} 0 {lighton(26)+10n} {sched_charge_c_26/tpulse} {lightoff(26)} {sched_charge_c_26/tpulse} {lightoff(26)+10n} 0
+ {lighton(27)} 0 {lighton(27)+10n} {sched_charge_c_27/tpulse} {lightoff(27)} {sched_charge_c_27/tpulse} {lightoff(27)+10n} 0
+ {lighton(28)} 0 {lighton(28)+10n} {sched_charge_c_28/tpulse} {lightoff(28)} {sched_charge_c_28/tpulse} {lightoff(28)+10n} 0
+ {lighton(29)} 0 {lighton(29)+10n} {sched_charge_c_29/tpulse} {lightoff(29)} {sched_charge_c_29/tpulse} {lightoff(29)+10n} 0
+ {lighton(30)} 0 {lighton(30)+10n} {sched_charge_c_30/tpulse} {lightoff(30)} {sched_charge_c_30/tpulse} {lightoff(30)+10n} 0
+ {lighton(31)} 0 {lighton(31)+10n} {sched_charge_c_31/tpulse} {lightoff(31)} {sched_charge_c_31/tpulse} {lightoff(31)+10n} 0
+ {lighton(32)} 0 {lighton(32)+10n} {sched_charge_c_32/tpulse} {lightoff(32)} {sched_charge_c_32/tpulse} {lightoff(32)+10n} 0
+ {lighton(33)} 0 {lighton(33)+10n} {sched_charge_c_33/tpulse} {lightoff(33)} {sched_charge_c_33/tpulse} {lightoff(33)+10n} 0)

* OTHER ROW
* A pixel of another row draws a constant current from the bus through each read. Like the light of
* the sun bench, the current of read k is set just after the pixel reset of read k - 1.
IBUS bus 0 pwl(0 0
+ {lighton(1)} {sched_bus_a_0} {lighton(1)+10n} {sched_bus_a_1}
+ {lighton(2)} {sched_bus_a_1} {lighton(2)+10n} {sched_bus_a_2}
+ {lighton(3)} {sched_bus_a_2} {lighton(3)+10n} {sched_bus_a_3}
+ {lighton(4)} {sched_bus_a_3} {lighton(4)+10n} {sched_bus_a_4}
+ {lighton(5)} {sched_bus_a_4} {lighton(5)+10n} {sched_bus_a_5}
+ {lighton(6)} {sched_bus_a_5} {lighton(6)+10n} {sched_bus_a_6}
+ {lighton(7)} {sched_bus_a_6} {lighton(7)+10n} {sched_bus_a_7}
+ {lighton(8)} {sched_bus_a_7} {lighton(8)+10n} {sched_bus_a_8}
+ {lighton(9)} {sched_bus_a_8} {lighton(9)+10n} {sched_bus_a_9}
+ {lighton(10)} {sched_bus_a_9} {lighton(10)+10n} {sched_bus_a_10}
+ {lighton(11)} {sched_bus_a_10} {lighton(11)+10n} {sched_bus_a_11}
+ {lighton(12)} {sched_bus_a_11} {lighton(12)+10n} {sched_bus_a_12}
+ {lighton(13)} {sched_bus_a_12} {lighton(13)+10n} {sched_bus_a_13}
+ {lighton(14)} {sched_bus_a_13} {lighton(14)+10n} {sched_bus_a_14}
+ {lighton(15)} {sched_bus_a_14} {lighton(15)+10n} {sched_bus_a_15}
+ {lighton(16)} {sched_bus_a_15} {lighton(16)+10n} {sched_bus_a_16}
+ {lighton(17)} {sched_bus_a_16} {lighton(17)+10n} {sched_bus_a_17}
+ {lighton(18)} {sched_bus_a_17} {lighton(18)+10n} {sched_bus_a_18}
+ {lighton(19)} {sched_bus_a_18} {lighton(19)+10n} {sched_bus_a_19}
+ {lighton(20)} {sched_bus_a_19} {lighton(20)+10n} {sched_bus_a_20}
+ {lighton(21)} {sched_bus_a_20} {lighton(21)+10n} {sched_bus_a_21}
+ {lighton(22)} {sched_bus_a_21} {lighton(22)+10n} {sched_bus_a_22}
+ {lighton(23)} {sched_bus_a_22} {lighton(23)+10n} {sched_bus_a_23}
+ {lighton(24)} {sched_bus_a_23} {lighton(24)+10n} {sched_bus_a_24}
+ {lighton(25)} {sched_bus_a_24} {lighton(25)+10n} {sched_bus_a_25}
+ {lighton(26)} {sched_bus_a_25} {lighton(26)+10n} {sched_bus_a_26}
+ {lighton(27)} {sched_bus_a_26} {lighton(27)+10n} {sched_bus_a_27}
+ {lighton(28)} {sched_bus_a_27} {lighton(28)+10n} {sched_bus_a_28}
+ {lighton(29)} {sched_bus_a_28} {lighton(29)+10n} {sched_bus_a_29}
+ {lighton(30)} {sched_bus_a_29} {lighton(30)+10n} {sched_bus_a_30}
+ {lighton(31)} {sched_bus_a_30} {lighton(31)+10n} {sched_bus_a_31}
+ {lighton(32)} {sched_bus_a_31} {lighton(32)+10n} {sched_bus_a_32}
+ {lighton(33)} {sched_bus_a_32} {lighton(33)+10n} {sched_bus_a_33}
+ {lighton(34)} {sched_bus_a_33} {lighton(34)+10n} 0)

.csparam c1f={c1design}
.csparam c2f={c2design}
.csparam tclks={tclk}
.csparam tstop={tfirst+sched_reads*tread}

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
meas tran fall28 when v(s0)=0.5 fall=55
meas tran fall29 when v(s0)=0.5 fall=57
meas tran fall30 when v(s0)=0.5 fall=59
meas tran fall31 when v(s0)=0.5 fall=61
meas tran fall32 when v(s0)=0.5 fall=63
meas tran fall33 when v(s0)=0.5 fall=65
meas tran fall34 when v(s0)=0.5 fall=67
echo "s0_fall_s = $&fall1 $&fall2 $&fall3 $&fall4 $&fall5 $&fall6 $&fall7 $&fall8 $&fall9 $&fall10 $&fall11 $&fall12 $&fall13 $&fall14 $&fall15 $&fall16 $&fall17 $&fall18 $&fall19 $&fall20 $&fall21 $&fall22 $&fall23 $&fall24 $&fall25 $&fall26 $&fall27 $&fall28 $&fall29 $&fall30 $&fall31 $&fall32 $&fall33 $&fall34" > bus.params
echo "tclk_s = $&tclks" >> bus.params
echo "c1_f = $&c1f" >> bus.params
echo "c2_f = $&c2f" >> bus.params
write bus.raw v(outr) v(outs)
.endc
.end
