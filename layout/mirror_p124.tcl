# mirror_p124 layout

# Draw the PMOS 1:2:4 mirror with three fingers a unit
glomatch::mirror mirror_p124 -type pmos -w 1.5 -l 0.25 -fingers 3 -ratio {1 2 4} -dir $folder
