* mudprobe bench surroundings

* The electrode, load, reference and static pins around the channel's ports in, out,
* vref, trim0 to trim2 and settle_n.
.param vdc=0
.param code=4
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}

* ELECTRODE
velectrode electrode sig {vdc}
celectrode electrode in 1n

* LOAD
rsample out sample 1k
csample sample vss 2p

* REFERENCE
rreference vref_source vref 10

* STATIC PINS
vtrim0 trim0_level vss {bit0*vdd}
vtrim1 trim1_level vss {bit1*vdd}
vtrim2 trim2_level vss {bit2*vdd}
rtrim0 trim0_level trim0 1k
rtrim1 trim1_level trim1 1k
rtrim2 trim2_level trim2 1k
rsettle settle_source settle_n 1k
