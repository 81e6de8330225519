# Writes the channel macro's abstract from its built GDS.
# Every label of the top cell becomes a port, and all other metal one obstruction a layer.
gds readonly true
gds read $::env(GDS)
load mudprobe
select top cell
port makeall

# PIN USE AND DIRECTION
port vdd use power
port vdd class bidirectional
port vss use ground
port vss class bidirectional
foreach name {in vref trim0 trim1 trim2 settle_n} {
    port $name use signal
    port $name class input
}
port out use signal
port out class output

# Channels stack in a column and may be flipped about the x axis there. Mirroring about
# the y axis swaps the supply edges, so the macro allows no Y symmetry.
property LEFsymmetry "X"

lef write $::env(LEF) -hide
quit -noprompt
