# ccpair_n8 layout

# Draw the NMOS common-centroid pair
glomatch::ccpair ccpair_n8 -type nmos -w 2 -l 0.5 -fingers 2 -dir $folder

# Enclose it in a substrate tap ring
glomatch::guard_ring ccpair_n8 -type pwell -width 0.5 -box cell -space 0.3 -dir $folder
