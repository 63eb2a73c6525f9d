# sardrv_core extraction for simulation: Magic, capacitance only, flat, with the fingers of each device
# merged (ext2spice merge aggressive writes one instance with M = fingers). layout/merge_fingers.py then
# writes each merged device as one multi-finger instance (w total, nf), as the schematic has it.
# Run from build/layout by `make extract`, after `make layout`.
drc off
load sardrv_core
flatten sardrv_core_flat
load sardrv_core_flat
select top cell
expand
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o sardrv_core_merged.spice
quit -noprompt
