colamp_rowdrv edges and static current

* SUPPLIES
* The row driver has its own supply, so its static current is measured alone.
Vdd vdd 0 {vdd}
Vddrow vddrow 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0

* BIAS
Ibias vdd ibias 2u
Vref vref 0 1.0
Xbias ibias vref vref2 vbp1 vbp2 vbpf vbn vtriph vtripl vdd vss colamp_bias

* STIMULUS
Vstim stim 0 PULSE(0 {vddd} 0.5u 0.5n 0.5n 3u 6u)
Rstim stim stimr 1k
Xdrive logic stimr vddd vss sg13g2_buf_2
Xshift logic phase phaseb vddd vdd vss colamp_lshift

* DEVICE UNDER TEST
Xrow phase row vbn vddrow vss colamp_rowdrv

* ROW LOAD
* 64 access transistors with drain and source at the 1.0 V reset level, and the row wire.
Vlevel level 0 1.0
Rcolumn level column 1k
Rphotodiode level photodiode 1k
Ccolumn column vss 0.5p
Cphotodiode photodiode vss 3.2p
Cwrow row vss 100f
Xpixel1 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel2 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel3 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel4 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel5 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel6 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel7 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel8 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel9 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel10 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel11 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel12 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel13 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel14 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel15 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel16 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel17 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel18 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel19 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel20 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel21 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel22 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel23 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel24 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel25 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel26 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel27 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel28 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel29 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel30 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel31 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel32 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel33 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel34 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel35 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel36 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel37 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel38 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel39 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel40 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel41 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel42 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel43 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel44 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel45 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel46 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel47 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel48 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel49 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel50 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel51 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel52 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel53 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel54 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel55 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel56 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel57 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel58 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel59 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel60 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel61 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel62 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel63 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpixel64 column row photodiode vss sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u

.csparam vddc={vdd}

.control
tran 1n 6.5u

* EDGES
let v10 = 0.1*$&vddc
let v90 = 0.9*$&vddc
meas tran rise_time trig v(row) val=$&v10 rise=1 targ v(row) val=$&v90 rise=1
meas tran fall_time trig v(row) val=$&v90 fall=1 targ v(row) val=$&v10 fall=1
let rise_ns = 1e9*rise_time
let fall_us = 1e6*fall_time
echo "row_rise_ns = $&rise_ns"
echo "row_fall_us = $&fall_us"

* STATIC CURRENT, ROW HIGH THEN LOW
meas tran ihigh avg i(Vddrow) from=2.5u to=3.4u
meas tran ilow avg i(Vddrow) from=5.5u to=6.4u
let static_na = 1e9*max(abs(ihigh), abs(ilow))
echo "row_static_na = $&static_na"
.endc

.end
