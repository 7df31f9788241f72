# ccpair_p8 layout

# Draw the PMOS common-centroid pair
glomatch::ccpair ccpair_p8 -type pmos -w 2 -l 0.5 -fingers 2 -dir $folder
