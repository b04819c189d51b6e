RC reference raw files for the reader tests
* The tests run this deck with ngspice -b in a temporary folder, which makes rc_binary.raw and rc_ascii.raw.
* R1 and C1 give a corner of 159.15 kHz, and the noise sweep reaches far enough for kT/C.

v1 a 0 pulse(0 1 1u 10n 10n 5u 20u) ac 1
r1 a b 1k
c1 b 0 1n

.control
* write appends to an existing file here, so old copies are removed first
shell rm -f rc_binary.raw rc_ascii.raw
set appendwrite

tran 200n 6u
set filetype=binary
write rc_binary.raw v(a) v(b)
set filetype=ascii
write rc_ascii.raw v(a) v(b)

noise v(b) v1 dec 20 1k 1g
setplot noise1
set filetype=binary
write rc_binary.raw onoise_spectrum
set filetype=ascii
write rc_ascii.raw onoise_spectrum

ac dec 2 1k 1meg
set filetype=binary
write rc_binary.raw v(b)
set filetype=ascii
write rc_ascii.raw v(b)
.endc
.end
