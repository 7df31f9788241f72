# mirror_p4 layout

# Draw the PMOS 1:4 mirror
glomatch::mirror mirror_p4 -type pmos -w 4 -l 1 -fingers 2 -ratio {1 4} -dir $folder
