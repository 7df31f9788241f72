# ccpair_pmin layout

# Draw the PMOS common-centroid pair
glomatch::ccpair ccpair_pmin -type pmos -w 0.15 -l 0.13 -fingers 1 -dir $folder

# Enclose it in the narrowest n-well tap ring
glomatch::guard_ring ccpair_pmin -type nwell -width 0.3 -box cell -space 0.3 -dir $folder
