.include $ROOT/benches/column.spice
.include $ROOT/benches/seqdrv.spice
XSEQ clk rst_n run range track s0 s01 s1 shr shs mc park vddd 0 colamp_seqdrv
