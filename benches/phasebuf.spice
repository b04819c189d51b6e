.subckt colamp_phasebuf s0_q s01_q s1_q shr_q shs_q mc_q park_q s0 s01 s1 shr shs mc park vddd vss

* OUTPUT BUFFERS
Xbuf_s0 s0 s0_q vddd vss sg13g2_buf_2
Xbuf_s01 s01 s01_q vddd vss sg13g2_buf_2
Xbuf_s1 s1 s1_q vddd vss sg13g2_buf_2
Xbuf_shr shr shr_q vddd vss sg13g2_buf_2
Xbuf_shs shs shs_q vddd vss sg13g2_buf_2
Xbuf_mc mc mc_q vddd vss sg13g2_buf_2
Xbuf_park park park_q vddd vss sg13g2_buf_2

* WIRING
* Route from the logic block to each level shifter.
Cws0 s0 vss 3f
Cws01 s01 vss 3f
Cws1 s1 vss 3f
Cwshr shr vss 3f
Cwshs shs vss 3f
Cwmc mc vss 3f
Cwpark park vss 3f

.ends
