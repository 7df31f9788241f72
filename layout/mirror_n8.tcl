# mirror_n8 layout

# Draw the NMOS 1:8 mirror
glomatch::mirror mirror_n8 -type nmos -w 2 -l 0.5 -fingers 2 -ratio {1 8} -dir $folder
