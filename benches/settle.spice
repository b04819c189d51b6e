wisp-colamp settle: full-scale high-range read in tracking mode
.include $ROOT/benches/channel.spice

* READS: FLUSH, THEN 12.5 fC WITH THE SIGNAL BRANCH TRACKING TO THE END
VRANGE rangesrc 0 0
VTRACK tracksrc 0 {vddd}
IPH pd 0 pwl(0 0 14u 0 14.01u 2.5n 19u 2.5n 19.01u 0)

.control
save v(outs) v(s0)
tran 10n 48.4u uic
meas tran fall2 when v(s0)=0.5 fall=2
let start2 = fall2 - 3u
let early = start2 + 17.5u
let late = start2 + 23.9u
echo "settle_sample_s = $&early" > settle.params
echo "final_sample_s = $&late" >> settle.params
write settle.raw v(outs)
.endc
.end
