* stand-in header that sets the supply
.param vdd=1.8
.param rb_body=1meg clamp_leak=0
