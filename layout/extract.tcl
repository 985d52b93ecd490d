# Extraction of a drawn cell for simulation

# Read the drawn cell as signoff judges it, from its GDS
set root [pwd]
file mkdir $root/build/layout/extract/$cell
cd $root/build/layout/extract/$cell
drc off
gds readonly true
gds read $root/build/layout/$cell.gds
load $cell
select top cell
expand

# Extract capacitance only, with every coupling capacitor kept
extract do local
extract no resistance
extract do aliases
extract all

# Write one instance a finger. Magic's own merge multiplies the junction areas of merged
# fingers twice, so txpll.extraction joins the fingers afterwards.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o $root/build/layout/$cell.fingers.spice $cell
cd $root
quit -noprompt
