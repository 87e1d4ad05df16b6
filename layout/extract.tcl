# C-only extraction with parallel fingers merged (M=N), so that each multi-finger device of the
# drawn cell is simulated once rather than finger by finger; run with CELL set. The unmerged netlist
# beside it carries each finger's own junction areas, which the merged one repeats M times.
set cell $env(CELL)
cd build/layout
load $cell
select top cell
file mkdir ../extracted/$cell
extract path ../extracted/$cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -p ../extracted/$cell -o ../extracted/$cell.fingers.spice
ext2spice merge conservative
ext2spice -p ../extracted/$cell -o ../extracted/$cell.merged.spice
quit -noprompt
