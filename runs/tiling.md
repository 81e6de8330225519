# Tiling

Written by make tiling, which copies what the first command printed and the last 12 lines of each deck's log.

```
$ cd layout && python3 tiling.py ../build/gds ../build/tiling
column: 178.530 x 435.405 um macros, joined metal: met4 vdd vss
column_flipped: 178.530 x 435.405 um macros, joined metal: met4 vdd vss
row: 178.530 x 435.405 um macros, joined metal: none
```

## column

```
$ cd build/tiling && klayout -b -r /opt/pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=column.gds -rd report=column.lyrdb -rd top_cell=tiling -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1
Writing report database: /work/main/build/tiling/column.lyrdb ..
Total elapsed: 6.290s  Memory: 426.00M
 
Cell exclusion list:
   rule    | cell
   nwell.6 | sky130_fd_io__gpiov2_amux, sky130_fd_io__simple_pad_and_busses, sram
   nsd.1   | sram
   nsd.2   | sram
   psd.1   | sram
   psd.2   | sram
 
release 2024.2.11_01.09
```

## column_flipped

```
$ cd build/tiling && klayout -b -r /opt/pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=column_flipped.gds -rd report=column_flipped.lyrdb -rd top_cell=tiling -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1
Writing report database: /work/main/build/tiling/column_flipped.lyrdb ..
Total elapsed: 6.360s  Memory: 433.00M
 
Cell exclusion list:
   rule    | cell
   nwell.6 | sky130_fd_io__gpiov2_amux, sky130_fd_io__simple_pad_and_busses, sram
   nsd.1   | sram
   nsd.2   | sram
   psd.1   | sram
   psd.2   | sram
 
release 2024.2.11_01.09
```

## row

```
$ cd build/tiling && klayout -b -r /opt/pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=row.gds -rd report=row.lyrdb -rd top_cell=tiling -rd thr=1 -rd feol=1 -rd beol=1 -rd offgrid=1
Writing report database: /work/main/build/tiling/row.lyrdb ..
Total elapsed: 6.460s  Memory: 439.00M
 
Cell exclusion list:
   rule    | cell
   nwell.6 | sky130_fd_io__gpiov2_amux, sky130_fd_io__simple_pad_and_busses, sram
   nsd.1   | sram
   nsd.2   | sram
   psd.1   | sram
   psd.2   | sram
 
release 2024.2.11_01.09
```

Rules and errors in each report of the kit's KLayout deck: column 236 rules 0 errors, column_flipped 236 rules 0 errors, row 236 rules 0 errors.
