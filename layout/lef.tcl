# Writes the channel macro's abstract from its built GDS.
# Every label of the top cell becomes a port, and all other metal one obstruction a layer.
gds readonly true
gds read $::env(GDS)
load mudprobe
select top cell
port makeall
lef write $::env(LEF) -hide
quit -noprompt
