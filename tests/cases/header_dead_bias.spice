* stand-in header whose R_B carries a quarter of its design current
.param rb_body=6.4meg clamp_leak=0
