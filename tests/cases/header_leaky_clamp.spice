* stand-in header with 1 nA leaking into the clamp, which moves v(in) by about 50 mV
.param rb_body=1meg clamp_leak=1n
