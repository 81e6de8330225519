* stand-in header without a supply parameter
.param rb_body=1meg clamp_leak=0
