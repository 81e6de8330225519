* rc high-pass of 100 kohm and 1 uF, corner 1.5915 Hz

vsignal sig 0 dc 0 ac 1
cseries sig sample 1u
rshunt sample 0 100k

.control
ac dec 50 0.01 10k
set filetype=binary
write rc_highpass.raw v(sample) v(sig)
set filetype=ascii
write rc_highpass_ascii.raw v(sample) v(sig)
.endc

.end
