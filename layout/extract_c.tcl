# Magic's extraction of pa_core without wire resistance (devices and every net's capacitance), for
# layout/pa_core_pex.py; run by `make pex` in build/layout/pex/.
crashbackups stop
drc off
gds read ../pa_core.gds
load pa_core
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o pa_core_c.spice
quit -noprompt
