* stand-in header with a line that ngspice cannot read
.param rb_body=1meg clamp_leak=0
qbroken collector base
