# Magic's extraction of one drawn cell ($CELL) without wire resistance (devices and every net's capacitance), for
# layout/pa_core_pex.py and layout/merge_fingers.py; run by `make pex` in build/layout/pex/.
crashbackups stop
drc off
set cell $env(CELL)
gds read ../$cell.gds
load $cell
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_c.spice
quit -noprompt
