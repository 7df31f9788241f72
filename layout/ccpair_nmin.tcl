# ccpair_nmin layout

# Draw the NMOS common-centroid pair
glomatch::ccpair ccpair_nmin -type nmos -w 0.15 -l 0.13 -fingers 1 -dir $folder
