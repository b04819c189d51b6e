.include $ROOT/benches/phasebuf.spice
.subckt colamp_seqdrv clk rst_n run range track s0 s01 s1 shr shs mc park vddd vss

* INPUT THRESHOLDS
* One threshold at half the supply. With two, a slow edge passes through the unknown state,
* and Icarus takes 0 to x and then x to 1 as two rising edges.
.model seq_sample adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
Asample [clk rst_n run range track wake] [clk_a rst_n_a run_a range_a track_a wake_d] seq_sample

* START-UP PULSE
* Icarus keeps an input at x until ngspice first sends it a 1, so an input held low from time 0
* would never be seen. Every input is forced high for the first 2 ns and then takes its own level.
Vwake wake 0 PWL(0 {vddd} 2n {vddd} 2.1n 0)
.model seq_wake d_or rise_delay=1p fall_delay=1p
Awake_clk [clk_a wake_d] clk_d seq_wake
Awake_rst_n [rst_n_a wake_d] rst_n_d seq_wake
Awake_run [run_a wake_d] run_d seq_wake
Awake_range [range_a wake_d] range_d seq_wake
Awake_track [track_a wake_d] track_d seq_wake

* SEQUENCER IN ICARUS
* The compiled image is found through $ROOT, which signoff also replaces in included files.
* signoff links it into the run folder, because ngspice lowers the case of sim_args.
* The 0.3 ns delay is the clock to output time of sg13g2_dfrbp_1 at typical.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/colamp_seq.vvp"] delay=0.3n
Alogic [clk_d rst_n_d run_d range_d track_d] [s0_d s01_d s1_d shr_d shs_d mc_d park_d] seq_logic

* OUTPUT LEVELS
* Edges of 0.2 ns match a sg13g2_dfrbp_1 output into about 20 fF of route (0.15 to 0.23 ns, 10 to 90 %),
* so the buffers switch on a real slope and not on the 1 ns default.
.model seq_level dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.2n t_fall=0.2n
Alevel [s0_d s01_d s1_d shr_d shs_d mc_d park_d] [s0_q s01_q s1_q shr_q shs_q mc_q park_q] seq_level

* OUTPUT BUFFERS AND ROUTE
Xbuf s0_q s01_q s1_q shr_q shs_q mc_q park_q s0 s01 s1 shr shs mc park vddd vss colamp_phasebuf

.ends
