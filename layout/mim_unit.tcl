# a bare 15.8 um MIM unit, as rc_pair draws it, extracted alone (make mim-unit)
cellname rename (UNNAMED) mim_unit
load mim_unit
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C0 w 15.8 l 15.8 nx 1 ny 1
file mkdir build/mim_unit
cd build/mim_unit
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o mim_unit.spice
quit -noprompt
