# C-only extraction with parallel fingers merged (M=N), so that each multi-finger device of the
# drawn cell is simulated once rather than finger by finger; run with CELL set
set cell $env(CELL)
cd build/layout
load $cell
select top cell
file mkdir ../extracted/$cell
extract path ../extracted/$cell
extract all
ext2spice lvs
ext2spice merge conservative
ext2spice cthresh 0
ext2spice -p ../extracted/$cell -o ../extracted/$cell.merged.spice
quit -noprompt
