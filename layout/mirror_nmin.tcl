# mirror_nmin layout

# Draw the smallest legal NMOS 1:1 mirror
glomatch::mirror mirror_nmin -type nmos -w 0.15 -l 0.13 -fingers 1 -ratio {1 1} -dir $folder
