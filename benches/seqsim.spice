colamp_seq through d_cosim at the logic supply

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0

* BENCH SIGNALS
* The first read starts at the clock's second rising edge. range and track change in the middle of it.
.param tread = {(seq_last+1)*tclk}
Vclk clk_src 0 PULSE(0 {vddd} {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Vrst rst_src 0 PWL(0 0 100n 0 101n {vddd})
Vrun run_src 0 PWL(0 0 300n 0 301n {vddd})
Vrange range_src 0 PWL(0 0 {0.5*tread} 0 {0.5*tread+1n} {vddd})
Vtrack track_src 0 PWL(0 0 {0.5*tread} 0 {0.5*tread+1n} {vddd})
Rclk clk_src clk_r 1k
Rrst rst_src rst_r 1k
Rrun run_src run_r 1k
Rrange range_src range_r 1k
Rtrack track_src track_r 1k
Xbuf_clk clk clk_r vddd vss sg13g2_buf_2
Xbuf_rst rst_n rst_r vddd vss sg13g2_buf_2
Xbuf_run run run_r vddd vss sg13g2_buf_2
Xbuf_range range range_r vddd vss sg13g2_buf_2
Xbuf_track track track_r vddd vss sg13g2_buf_2

* SEQUENCER
.include $ROOT/benches/clock.spice
.include $ROOT/build/seq/timing.spice
.include $ROOT/benches/seqdrv.spice
Xseq clk rst_n run range track s0 s01 s1 shr shs mc park vddd vss colamp_seqdrv

* LEVEL SHIFTERS AS LOAD
* Each phase drives its own shifter, whose outputs carry about 30 fF of switch gates.
Xshift_s0 s0 s0_hv s0_hvb vddd vdd vss colamp_lshift
Cload_s0 s0_hv vss 30f
Cloadb_s0 s0_hvb vss 30f
Xshift_s01 s01 s01_hv s01_hvb vddd vdd vss colamp_lshift
Cload_s01 s01_hv vss 30f
Cloadb_s01 s01_hvb vss 30f
Xshift_s1 s1 s1_hv s1_hvb vddd vdd vss colamp_lshift
Cload_s1 s1_hv vss 30f
Cloadb_s1 s1_hvb vss 30f
Xshift_shr shr shr_hv shr_hvb vddd vdd vss colamp_lshift
Cload_shr shr_hv vss 30f
Cloadb_shr shr_hvb vss 30f
Xshift_shs shs shs_hv shs_hvb vddd vdd vss colamp_lshift
Cload_shs shs_hv vss 30f
Cloadb_shs shs_hvb vss 30f
Xshift_mc mc mc_hv mc_hvb vddd vdd vss colamp_lshift
Cload_mc mc_hv vss 30f
Cloadb_mc mc_hvb vss 30f
Xshift_park park park_hv park_hvb vddd vdd vss colamp_lshift
Cload_park park_hv vss 30f
Cloadb_park park_hvb vss 30f

.csparam vdddc={vddd}
.csparam treads={tread}
.csparam tstop={2*tread+1u}

.control
save v(clk) v(s0) v(s01) v(s1) v(shr) v(shs) v(mc) v(park)
tran 1n $&tstop

* READ START
let half = 0.5*$&vdddc
meas tran tstart when v(clk)=$&half rise=2
let from_start = tstart + 10n
let to_end = tstart + treads - 50n

* FIRST READ
meas tran s0_fall when v(s0)=$&half fall=1 td=$&from_start
meas tran s01_fall when v(s01)=$&half fall=1 td=$&from_start
meas tran s01_rise when v(s01)=$&half rise=1 td=$&from_start
meas tran park_rise when v(park)=$&half rise=1 td=$&from_start
meas tran park_fall when v(park)=$&half fall=1 td=$&from_start
meas tran shr_rise when v(shr)=$&half rise=1 td=$&from_start
meas tran shr_fall when v(shr)=$&half fall=1 td=$&from_start
meas tran s1_rise when v(s1)=$&half rise=1 td=$&from_start
meas tran s1_fall when v(s1)=$&half fall=1 td=$&from_start
meas tran shs_rise when v(shs)=$&half rise=1 td=$&from_start
meas tran shs_fall when v(shs)=$&half fall=1 td=$&from_start
meas tran reset_s0_rise when v(s0)=$&half rise=1 td=$&from_start
meas tran reset_s0_fall when v(s0)=$&half fall=2 td=$&from_start
meas tran bulk_s1_rise when v(s1)=$&half rise=2 td=$&from_start
meas tran bulk_s1_fall when v(s1)=$&half fall=2 td=$&from_start
meas tran reset_s1_rise when v(s1)=$&half rise=3 td=$&from_start
meas tran reset_s1_fall when v(s1)=$&half fall=3 td=$&from_start
let s0_fall_us = 1e6*(s0_fall - tstart)
let s01_fall_us = 1e6*(s01_fall - tstart)
let s01_rise_us = 1e6*(s01_rise - tstart)
let park_rise_us = 1e6*(park_rise - tstart)
let park_fall_us = 1e6*(park_fall - tstart)
let shr_rise_us = 1e6*(shr_rise - tstart)
let shr_fall_us = 1e6*(shr_fall - tstart)
let s1_rise_us = 1e6*(s1_rise - tstart)
let s1_fall_us = 1e6*(s1_fall - tstart)
let shs_rise_us = 1e6*(shs_rise - tstart)
let shs_fall_us = 1e6*(shs_fall - tstart)
let reset_s0_rise_us = 1e6*(reset_s0_rise - tstart)
let reset_s0_fall_us = 1e6*(reset_s0_fall - tstart)
let bulk_s1_rise_us = 1e6*(bulk_s1_rise - tstart)
let bulk_s1_fall_us = 1e6*(bulk_s1_fall - tstart)
let reset_s1_rise_us = 1e6*(reset_s1_rise - tstart)
let reset_s1_fall_us = 1e6*(reset_s1_fall - tstart)
echo "s0_fall_us = $&s0_fall_us"
echo "s01_fall_us = $&s01_fall_us"
echo "s01_rise_us = $&s01_rise_us"
echo "park_rise_us = $&park_rise_us"
echo "park_fall_us = $&park_fall_us"
echo "shr_rise_us = $&shr_rise_us"
echo "shr_fall_us = $&shr_fall_us"
echo "s1_rise_us = $&s1_rise_us"
echo "s1_fall_us = $&s1_fall_us"
echo "shs_rise_us = $&shs_rise_us"
echo "shs_fall_us = $&shs_fall_us"
echo "reset_s0_rise_us = $&reset_s0_rise_us"
echo "reset_s0_fall_us = $&reset_s0_fall_us"
echo "bulk_s1_rise_us = $&bulk_s1_rise_us"
echo "bulk_s1_fall_us = $&bulk_s1_fall_us"
echo "reset_s1_rise_us = $&reset_s1_rise_us"
echo "reset_s1_fall_us = $&reset_s1_fall_us"

* MC DURING THE FIRST READ
* Edges are counted on the thresholded waveform, so a read with no edge gives 0 and no failed measure.
let mc_high = v(mc) gt $&half
let window = (time gt $&from_start) and (time lt $&to_end)
let points = length(time)
let later = mc_high[1,points-1]
let earlier = mc_high[0,points-2]
let inside = window[1,points-1]
let edges = abs(later - earlier)*inside
let mc_midread_changes = floor(mean(edges)*length(edges) + 0.5)
echo "mc_midread_changes = $&mc_midread_changes"

* PARK EDGES WHILE S01 IS OPEN
let park_high = v(park) gt $&half
let s01_open = v(s01) lt $&half
let park_later = park_high[1,points-1]
let park_earlier = park_high[0,points-2]
let open_later = s01_open[1,points-1]
let park_edges = abs(park_later - park_earlier)*open_later
let park_moves_s01_open = floor(mean(park_edges)*length(park_edges) + 0.5)
echo "park_moves_s01_open = $&park_moves_s01_open"

* SECOND READ
let second_from = tstart + treads + 100n
let second_to = tstart + 2*treads - 100n
meas tran mc_average avg v(mc) from=$&second_from to=$&second_to
let mc_next_read = floor(mc_average/$&vdddc + 0.5)
echo "mc_next_read = $&mc_next_read"
meas tran shs_track_fall when v(shs)=$&half fall=1 td=$&second_from
meas tran track_reset_s0_rise when v(s0)=$&half rise=1 td=$&second_from
let shs_track_fall_us = 1e6*(shs_track_fall - tstart - treads)
let shs_track_lead_us = 1e6*(track_reset_s0_rise - shs_track_fall)
echo "shs_track_fall_us = $&shs_track_fall_us"
echo "shs_track_lead_us = $&shs_track_lead_us"
.endc

.end
