# mirror_pmin layout

# Draw the smallest legal PMOS 1:1 mirror
glomatch::mirror mirror_pmin -type pmos -w 0.15 -l 0.13 -fingers 1 -ratio {1 1} -dir $folder
